phase margin: a second loop below 0 dB in the same plot as one that crosses
* expect fail
vin in 0 dc 0 ac 1
egain a 0 in 0 1000
r1 a b 1k
c1 b 0 159.155n
ebuf c 0 b 0 1
r2 c out 1k
c2 out 0 159.155p
.control
ac dec 50 10 1g
let loop = v(out)
.include ../../../benches/measure/phase_margin.inc
let loop = v(out)/10000
.include ../../../benches/measure/phase_margin.inc
print loop_dc_db ugf_hz pm_deg
.endc
.end
