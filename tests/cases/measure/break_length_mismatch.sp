loop break: the current injection swept on another grid
* expect fail
* sweep the current injection at 50 points a decade against 100

* loop input, gain with one pole, output resistance
rin f 0 3k
cin f 0 106.1033p
egain a 0 f 0 -1333.3333
r1 a b 1k
c1 b 0 159.1549n
eout c 0 b 0 1
rout c o 1k

* break with its two injections
vbreak f o dc 0 ac 1
ibreak 0 f dc 0 ac 0

.control
* inject voltage, then current
ac dec 100 10 1g
alter vbreak acmag = 0
alter ibreak acmag = 1
ac dec 50 10 1g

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
