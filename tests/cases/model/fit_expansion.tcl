# Fit of a stage whose gain first rises, as the LNA's does
# expect a1 5 1e-9
# expect a3 40 1e-6
# expect a5 -2000 1e-3
source benches/measure/polynomial.tcl
set inputs {0.01 0.03 0.05 0.07 0.09 0.11}
set outputs [lmap amplitude $inputs {expr {$amplitude*(5 + 0.75*40*$amplitude**2 + 0.625*-2000*$amplitude**4)}}]
lassign [fit_odd $inputs $outputs] a1 a3 a5
puts "a1 = $a1"
puts "a3 = $a3"
puts "a5 = $a5"
