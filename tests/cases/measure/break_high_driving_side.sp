loop break: 200 kohm on the driving side, 20 kohm on the loop-input side
* expect loop_dc_db 40 0.01
* expect ugf_hz 9101328 20000
* expect pm_deg 66.161 0.05
* loop of 100 with poles at 100 kHz and 20 MHz
* Voltage injection alone reads 60.9 dB and never falls to 0 dB, and
* current injection alone 40.8 dB.

* loop input, gain with one pole, output resistance
rin f 0 20k
cin f 0 0.4376761p
egain a 0 f 0 -1100
r1 a b 1k
c1 b 0 1.591549n
eout c 0 b 0 1
rout c o 200k

* break with its two injections
vbreak f o dc 0 ac 1
ibreak 0 f dc 0 ac 0

.control
* inject voltage, then current
ac dec 100 10 1g
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 100 10 1g

* combine them and find the crossing
let break_forward = ac1.v(f)
let break_return = ac1.v(o)
let break_current = ac2.vbreak#branch
let break_injection = 1
.include ../../../benches/measure/loop_break.inc
.include ../../../benches/measure/phase_margin.inc
print loop_dc_db ugf_hz pm_deg
.endc
.end
