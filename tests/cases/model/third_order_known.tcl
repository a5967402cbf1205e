# Two-tone reading of a cubic with a turned first and third order
# y = c1 x + c3 x^3 with c1 = 8 at 0.4 rad and c3 = -30 - 12j, driven by
# two tones of unequal size and phase. Its outputs at w1, w2, 2w1 - w2 and
# 2w2 - w1 are written from the cubic's expansion, and the reading must
# give c1 and c3 back.
# expect c1_re 7.368487 1e-5
# expect c1_im 3.115347 1e-5
# expect c3_re -30 1e-6
# expect c3_im -12 1e-6
source benches/measure/polynomial.tcl
set c1 [list [expr {8*cos(0.4)}] [expr {8*sin(0.4)}]]
set c3 {-30 -12}
set p1 [list [expr {0.02*cos(-0.3)}] [expr {0.02*sin(-0.3)}]]
set p2 [list [expr {0.015*cos(1.1)}] [expr {0.015*sin(1.1)}]]
proc scale {value phasor} {
    return [list [expr {$value*[lindex $phasor 0]}] [expr {$value*[lindex $phasor 1]}]]
}
proc conjugate {phasor} {
    return [list [lindex $phasor 0] [expr {-[lindex $phasor 1]}]]
}
proc add {left right} {
    return [list [expr {[lindex $left 0] + [lindex $right 0]}] [expr {[lindex $left 1] + [lindex $right 1]}]]
}
set power1 [expr {[lindex $p1 0]**2 + [lindex $p1 1]**2}]
set power2 [expr {[lindex $p2 0]**2 + [lindex $p2 1]**2}]
set out1 [add [complex_multiply $c1 $p1] [scale [expr {0.75*($power1 + 2*$power2)}] [complex_multiply $c3 $p1]]]
set out2 [add [complex_multiply $c1 $p2] [scale [expr {0.75*($power2 + 2*$power1)}] [complex_multiply $c3 $p2]]]
set im3_low [scale 0.75 [complex_multiply $c3 [complex_multiply [complex_multiply $p1 $p1] [conjugate $p2]]]]
set im3_high [scale 0.75 [complex_multiply $c3 [complex_multiply [complex_multiply $p2 $p2] [conjugate $p1]]]]
lassign [third_order $p1 $p2 $out1 $out2 $im3_low $im3_high] first third
puts "c1_re = [lindex $first 0]"
puts "c1_im = [lindex $first 1]"
puts "c3_re = [lindex $third 0]"
puts "c3_im = [lindex $third 1]"
