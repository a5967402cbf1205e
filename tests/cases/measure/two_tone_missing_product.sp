two tone: a linear circuit gives no IM3 product, which must fail
* expect fail
bx x 0 v = 2.8284271e-3*(sin(2*pi*10e6*time) + sin(2*pi*11e6*time))
rx x 0 1k
.control
tran 0.5n 1u 0 0.5n
let fund_lo = 2.8284271e-3
let fund_hi = 2.8284271e-3
let im3_lo = 0
let im3_hi = 0
let tone_emf = 2.8284271e-3
let source_ohm = 100
.include ../../../benches/measure/two_tone.inc
print iip3_dbm
.endc
.end
