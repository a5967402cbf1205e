# Fit with a third order that is not a pair of numbers
# expect fail
source benches/measure/polynomial.tcl
fit_odd_fixed_third {0.01 0.03 0.05 0.07} {10 9.9 9.7 9.4} {0 0 0 0} {-4}
