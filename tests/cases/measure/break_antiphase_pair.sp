loop break: differential pair driven in antiphase
* expect loop_dc_db 60 0.01
* expect ugf_hz 910179 2000
* expect pm_deg 65.593 0.05
* differential loop of 1000 with poles at 1 kHz and 2 MHz, 3 kohm on the
* loop-input side and 1 kohm on the driving side of each half
* With an injection of 1 in place of 2 the loop reads 6.0 dB at DC.

* loop inputs
rin_p f_p 0 3k
rin_n f_n 0 3k
cin_p f_p 0 106.1033p
cin_n f_n 0 106.1033p

* differential gain with one pole
egain_p a_p 0 f_p f_n -666.66665
egain_n a_n 0 f_n f_p -666.66665
r1_p a_p b_p 1k
r1_n a_n b_n 1k
c1_p b_p 0 159.1549n
c1_n b_n 0 159.1549n

* output resistances
eout_p c_p 0 b_p 0 1
eout_n c_n 0 b_n 0 1
rout_p c_p o_p 1k
rout_n c_n o_n 1k

* breaks with their two injections, in antiphase
vbreak_p f_p o_p dc 0 ac 1
vbreak_n f_n o_n dc 0 ac 1 180
ibreak_p 0 f_p dc 0 ac 0
ibreak_n 0 f_n dc 0 ac 0 180

.control
* inject voltage, then current
ac dec 100 10 1g
alter vbreak_p acmag = 0
alter vbreak_n acmag = 0
alter ibreak_p acmag = 1
alter ibreak_n acmag = 1
ac dec 100 10 1g

* combine them and find the crossing
let break_forward = ac1.v(f_p) - ac1.v(f_n)
let break_return = ac1.v(o_p) - ac1.v(o_n)
let break_current = ac2.vbreak_p#branch - ac2.vbreak_n#branch
let break_injection = 2
.include ../../../benches/measure/loop_break.inc
.include ../../../benches/measure/phase_margin.inc
print loop_dc_db ugf_hz pm_deg
.endc
.end
