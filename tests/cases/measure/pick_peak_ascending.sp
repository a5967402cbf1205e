pick: peak in the middle, codes ascending
* expect picked_code 5 0
* expect picked_read 3 0
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 0 1 2 3 4 5 6 7
let reads = 0*vector(8)
let reads[0] = 0.1
let reads[1] = 0.5
let reads[2] = 2
let reads[3] = 1
let reads[4] = 0.2
let reads[5] = 3
let reads[6] = 2.9
let reads[7] = -1
let pick_tolerance = 0
.include ../../../benches/measure/pick_code.inc
print picked_code picked_read
.endc
.end
