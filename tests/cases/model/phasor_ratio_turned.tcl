# Gain of an output turned 30 degrees ahead of its input, at twice its size
# The input 1 at -50 degrees and the output 2 at -20 degrees give a gain of
# 2 at +30 degrees, 1.7321 + j1.
# expect real 1.7320508 1e-6
# expect imaginary 1 1e-6
source benches/measure/polynomial.tcl
set degree [expr {acos(-1)/180}]
lassign [phasor_ratio [expr {cos(-50*$degree)}] [expr {sin(-50*$degree)}] \
    [expr {2*cos(-20*$degree)}] [expr {2*sin(-20*$degree)}]] real imaginary
puts "real = $real"
puts "imaginary = $imaginary"
