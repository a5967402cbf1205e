# Two-tone reading with one input tone missing
# expect fail
source benches/measure/polynomial.tcl
third_order {0.01 0} {0 0} {0.1 0} {0.1 0} {1e-5 0} {1e-5 0}
