search: a clear AC peak is kept without a tone reading

* The AC gain peaks at code 2, with code 3 3.7 % lower, outside the 2 % of a
* near tie, so the tone reading that favours 3 is never taken.
* expect search_code 2 0
* expect search_tie 0 0

vrf_p rf_p 0 dc 0 ac 0.5 sin(0 0 2350meg)
vrf_n rf_n 0 dc 0 ac 0.5 180 sin(0 0 2350meg)
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
vdet det_src 0 0
rdet det_src det 100
bcode code 0 v = 4*v(b2)/1.8 + 2*v(b1)/1.8 + v(b0)/1.8
bdp dp 0 v = (v(rf_p) - v(rf_n))/(1 + 0.2*(v(code) - 2.4)*(v(code) - 2.4))
vdn dn 0 0
bout test_out 0 v = 50*abs(v(rf_p) - v(rf_n))*(1 + 0.02*(v(code) - 2.5))

.control
let supply = 1.8
.include ../../../benches/measure/code_search.inc
print search_code search_tie
.endc
.end
