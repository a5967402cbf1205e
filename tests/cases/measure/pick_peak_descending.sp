pick: codes read 7 down to 0
* expect picked_code 5 0
* expect picked_read 0.031 0
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 7 6 5 4 3 2 1 0
compose reads values 0.01 0.02 0.031 0.03 0.02 0.01 0 0
let pick_tolerance = 0
.include ../../../benches/measure/pick_code.inc
print picked_code picked_read
.endc
.end
