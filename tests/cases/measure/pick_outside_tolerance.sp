pick: codes 6 and 7 apart by more than the tester's resolution, read 0 up to 7
* Code 7 reads 1 mV above code 6, outside the 0.5 mV tolerance, so it wins.
* expect picked_code 7 0
* expect picked_read 1.1706 1e-9
v1 a 0 1
r1 a 0 1
.control
op
compose codes values 0 1 2 3 4 5 6 7
compose reads values 1.13965 1.14323 1.14784 1.15336 1.15968 1.16568 1.1696 1.1706
let pick_tolerance = 0.5e-3
.include ../../../benches/measure/pick_code.inc
print picked_code picked_read
.endc
.end
