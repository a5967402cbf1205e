search: peak at code 0, falling in the order searched

* Code 0 must win against codes that fall away from it, with the detector
* on or off.
* expect search_code 0 0
* expect code_after 0 0

vrf rf 0 dc 0 ac 1
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
vdet det_src 0 0
rdet det_src det 100
bdp dp 0 v = v(rf)/(1 + 4*v(b2)/1.8 + 2*v(b1)/1.8 + v(b0)/1.8)
vdn dn 0 0

.control
let supply = 1.8
.include ../../../benches/measure/code_search.inc
print search_code
op
let code_after = 4*(v(b2) gt 0.9) + 2*(v(b1) gt 0.9) + (v(b0) gt 0.9)
print code_after
.endc
.end
