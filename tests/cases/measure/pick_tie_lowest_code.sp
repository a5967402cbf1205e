pick: equal readings at two codes, read 7 down to 4
* expect picked_code 4 0
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 7 6 5 4
compose reads values 1 2 1 2
let pick_tolerance = 0
.include ../../../benches/measure/pick_code.inc
print picked_code
.endc
.end
