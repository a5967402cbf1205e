# A level that did not parse
# expect fail
source benches/measure/polynomial.tcl
puts "a1 = [lindex [fit_odd {0.01 0.02 nan 0.04} {0.1 0.2 0.3 0.4}] 0]"
