# The fit keeps the first level beyond the 1 dB point and stops there
# expect kept 5 0
source benches/measure/polynomial.tcl
set gains_db {0 -0.1 -0.2 -0.4 -1.5 -3 -5}
set inputs {0.05 0.1 0.15 0.2 0.25 0.3 0.35}
set outputs {}
foreach input $inputs gain $gains_db {
    lappend outputs [expr {$input*pow(10, $gain/20.0)}]
}
puts "kept = [llength [lindex [into_one_db $inputs $outputs] 0]]"
