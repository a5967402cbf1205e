pick: codes 7 and 6 within the tester's resolution, read 7 down to 0
* Code 7 reads 0.05 mV above code 6, inside the 0.5 mV tolerance, so the
* lower code wins whatever the order read.
* expect picked_code 6 0
* expect picked_read 1.16961 1e-9
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 7 6 5 4 3 2 1 0
compose reads values 1.16966 1.16961 1.16568 1.15968 1.15336 1.14784 1.14323 1.13965
let pick_tolerance = 0.5e-3
.include ../../../benches/measure/pick_code.inc
print picked_code picked_read
.endc
.end
