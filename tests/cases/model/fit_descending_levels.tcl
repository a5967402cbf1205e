# Levels given from the top down
# expect fail
source benches/measure/polynomial.tcl
puts "a1 = [lindex [fit_odd {0.1 0.08 0.06 0.04} {1 0.8 0.6 0.4}] 0]"
