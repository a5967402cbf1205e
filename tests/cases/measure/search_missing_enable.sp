search: a bench with no detector enable source must fail

* expect fail

vrf rf 0 dc 0 ac 1
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
bdp dp 0 v = v(rf)/(1 + 4*v(b2)/1.8 + 2*v(b1)/1.8 + v(b0)/1.8)
vdn dn 0 0

.control
let supply = 1.8
.include ../../../benches/measure/code_search.inc
print search_code
.endc
.end
