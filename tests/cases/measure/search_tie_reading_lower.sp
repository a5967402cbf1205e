search: a near tie read at the tone, the lower code reading higher

* The AC gain peaks at code 3, with code 2 0.2 % lower. The tone reading of
* code 2 is 2 % above code 3's, so the search must settle on 2. An operating
* point before the search leaves a plot behind, as in the detector bench, and
* one after it must still see every node, as chain_nf does.
* expect search_code 2 0
* expect search_tie 1 0
* expect code_after 2 1e-6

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
bdp dp 0 v = (v(rf_p) - v(rf_n))/(1 + 0.01*(v(code) - 2.6)*(v(code) - 2.6))
vdn dn 0 0
bout test_out 0 v = 50*abs(v(rf_p) - v(rf_n))*(1 + -0.02*(v(code) - 2.5))

.control
op
setplot const
let supply = 1.8
.include ../../../benches/measure/code_search.inc
print search_code search_tie
op
let code_after = v(code)
print code_after
.endc
.end
