# One output missing
# expect fail
source benches/measure/polynomial.tcl
puts "a1 = [lindex [fit_odd {0.01 0.02 0.03 0.04 0.05} {0.1 0.2 0.3 0.4}] 0]"
