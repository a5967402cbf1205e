pick: two readings, the second higher
* expect picked_code 4 0
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 3 4
compose reads values 1 2
let pick_tolerance = 0
.include ../../../benches/measure/pick_code.inc
print picked_code
.endc
.end
