search: the detector's loading moves the peak down one code

* The tank over EMF peaks at code 4 with the detector off and at code 3
* with it on. The search must pick 3, leave the bits on 3 and the detector
* off.
* expect search_code 3 0
* expect peak_gain 1 1e-6
* expect code_after 3 0
* expect detector_after 0 1e-9

vrf rf 0 dc 0 ac 1
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
vdet det_src 0 0
rdet det_src det 100
rload det 0 1meg
bdp dp 0 v = v(rf)/(1 + (4*v(b2)/1.8 + 2*v(b1)/1.8 + v(b0)/1.8 + v(det)/1.8 - 4)^2)
vdn dn 0 0

.control
let supply = 1.8
.include ../../../benches/measure/code_search.inc
let peak_gain = search_gains[3]
print search_code peak_gain
op
let code_after = 4*(v(b2) gt 0.9) + 2*(v(b1) gt 0.9) + (v(b0) gt 0.9)
let detector_after = v(det)
print code_after detector_after
.endc
.end
