# Fit of a known fifth-order polynomial
# expect a1 20 1e-9
# expect a3 -300 1e-6
# expect a5 1000 1e-3
source benches/measure/polynomial.tcl
set inputs {0.001 0.01 0.02 0.04 0.06 0.08 0.1}
set outputs [lmap amplitude $inputs {expr {$amplitude*(20 + 0.75*-300*$amplitude**2 + 0.625*1000*$amplitude**4)}}]
lassign [fit_odd $inputs $outputs] a1 a3 a5
puts "a1 = $a1"
puts "a3 = $a3"
puts "a5 = $a5"
