# A sweep that stops short of the 1 dB point
# expect fail
source benches/measure/polynomial.tcl
puts "point = [one_db_input {0.01 0.02 0.03 0.04} {0.1 0.2 0.29 0.38}]"
