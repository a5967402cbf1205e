# A gain phasor that did not parse
# expect fail
source benches/measure/polynomial.tcl
puts "a1 = [lindex [fit_odd_complex {0.01 0.02 0.03 0.04} {1 1 x 1} {0 0 0 0}] 0]"
