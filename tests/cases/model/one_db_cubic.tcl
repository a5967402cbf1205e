# 1 dB point of a cubic, against its closed form
# For a1 + 3/4 a3 A^2 = a1 10^(-1/20), A = sqrt((1 - 10^(-1/20)) a1/(0.75 |a3|)),
# 0.2693 V for a1 10 and a3 -20. Levels 0.5 dB apart keep the interpolation
# within 0.2 %.
# expect point 0.26926 0.0005
source benches/measure/polynomial.tcl
set inputs {}
for {set step 0} {$step < 60} {incr step} {
    lappend inputs [expr {0.01*pow(10, $step*0.5/20)}]
}
set outputs [lmap amplitude $inputs {expr {$amplitude*(10 - 0.75*20*$amplitude**2)}}]
puts "point = [one_db_input $inputs $outputs]"
