# Two-tone reading with an IM3 product that is not a number
# expect fail
source benches/measure/polynomial.tcl
third_order {0.01 0} {0.01 0.002} {0.1 0} {0.1 0} {nan 0} {1e-5 0}
