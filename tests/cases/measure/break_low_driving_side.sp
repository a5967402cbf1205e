loop break: 20 ohm on the driving side, 1 kohm on the loop-input side
* expect loop_dc_db 49.5424 0.01
* expect ugf_hz 2650574 5000
* expect pm_deg 62.287 0.05
* loop of 300 with poles at 10 kHz and 5 MHz
* Voltage injection alone reads 49.7 dB with a margin of 92 degrees, and
* current injection alone 83.7 dB.

* loop input, gain with one pole, output resistance
rin f 0 1k
cin f 0 1.623380n
egain a 0 f 0 -306
r1 a b 1k
c1 b 0 15.91549n
eout c 0 b 0 1
rout c o 20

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
