# A level whose input tone read zero
# expect fail
source benches/measure/polynomial.tcl
puts "real = [lindex [phasor_ratio 0 0 1 0] 0]"
