# Fit of the first and fifth orders with the third order held
# The gain is G = e^(j 0.7) 10 (1 + 3/4 (-4 + 2j) A^2 + 5/8 (30 - 90j) A^4),
# so the fit must give a1 = 10 and k5 = 30 - 90j. The first level is small,
# as the first level of a sweep is, so that its fifth order is negligible.
# expect a1 10 1e-6
# expect k5_re 30 1e-4
# expect k5_im -90 1e-4
source benches/measure/polynomial.tcl
set inputs {0.001 0.03 0.05 0.07 0.09 0.11}
set reals {}
set imaginaries {}
foreach amplitude $inputs {
    set u [expr {$amplitude**2}]
    set re [expr {10*(1 + 0.75*-4*$u + 0.625*30*$u*$u)}]
    set im [expr {10*(0.75*2*$u + 0.625*-90*$u*$u)}]
    lappend reals [expr {$re*cos(0.7) - $im*sin(0.7)}]
    lappend imaginaries [expr {$re*sin(0.7) + $im*cos(0.7)}]
}
lassign [fit_odd_fixed_third $inputs $reals $imaginaries {-4 2}] a1 k5
puts "a1 = $a1"
puts "k5_re = [lindex $k5 0]"
puts "k5_im = [lindex $k5 1]"
