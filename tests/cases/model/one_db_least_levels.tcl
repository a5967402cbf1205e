# A stage that compresses by its second level still keeps four for the fit
# expect kept 4 0
source benches/measure/polynomial.tcl
set inputs {0.1 0.2 0.3 0.4 0.5 0.6}
set outputs {0.5 0.85 1.0 1.1 1.15 1.18}
puts "kept = [llength [lindex [into_one_db $inputs $outputs] 0]]"
