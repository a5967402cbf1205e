pick: no readings at all
* expect fail
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 0 1 2
let pick_tolerance = 0
.include ../../../benches/measure/pick_code.inc
print picked_code
.endc
.end
