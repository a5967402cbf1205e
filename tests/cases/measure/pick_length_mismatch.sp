pick: fewer codes than readings
* expect fail
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 0 1
compose reads values 1 2 3
let pick_tolerance = 0
.include ../../../benches/measure/pick_code.inc
print picked_code
.endc
.end
