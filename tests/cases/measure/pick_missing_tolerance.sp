pick: a bench that sets no tolerance must fail
* expect fail
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 0 1 2
compose reads values 1 2 1
.include ../../../benches/measure/pick_code.inc
print picked_code
.endc
.end
