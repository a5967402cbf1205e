# 1 dB point counted from the first level when the gain first rises
# The gain rises 0.5 dB and then falls, so the point lies where it is 1 dB
# below the first level, not 1 dB below its peak.
# expect point 0.35 0.001
# expect kept 4 0
source benches/measure/polynomial.tcl
set gains_db {0 0.5 0.2 -1 -3}
set inputs {0.05 0.1 0.2 0.35 0.5}
set outputs {}
foreach input $inputs gain $gains_db {
    lappend outputs [expr {$input*pow(10, $gain/20.0)}]
}
puts "point = [one_db_input $inputs $outputs]"
puts "kept = [llength [lindex [into_one_db $inputs $outputs] 0]]"
