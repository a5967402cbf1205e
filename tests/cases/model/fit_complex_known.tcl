# Complex fit of a stage with AM-PM and a turned reference phase
# The gain is G = e^(j 0.7) (10 + 3/4 (-40 + 25j) A^2 + 5/8 (300 - 900j) A^4),
# so the fit must give back the coefficients with the 0.7 rad taken out.
# expect a1 10 1e-9
# expect a3 -40 1e-6
# expect b3 25 1e-6
# expect a5 300 1e-3
# expect b5 -900 1e-3
source benches/measure/polynomial.tcl
set inputs {0.01 0.03 0.05 0.07 0.09 0.11}
set reals {}
set imaginaries {}
foreach amplitude $inputs {
    set u [expr {$amplitude**2}]
    set re [expr {10 + 0.75*-40*$u + 0.625*300*$u*$u}]
    set im [expr {0.75*25*$u + 0.625*-900*$u*$u}]
    lappend reals [expr {$re*cos(0.7) - $im*sin(0.7)}]
    lappend imaginaries [expr {$re*sin(0.7) + $im*cos(0.7)}]
}
lassign [fit_odd_complex $inputs $reals $imaginaries] a1 a3 b3 a5 b5
foreach name {a1 a3 b3 a5 b5} {
    puts "$name = [set $name]"
}
