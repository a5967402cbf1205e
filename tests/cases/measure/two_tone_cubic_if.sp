two tone: cubic with a known IP3, tones at 10 and 11 MHz
* y = x - 100 x^3 with x the source EMF, so the IP3 EMF is sqrt(4/300) V,
* which is -17.78 dBm available from 100 ohm. Each tone is -50 dBm.
* expect iip3_dbm -17.782 0.05
* expect tone_dbm -50 0.001
* expect im3_rejection_db 64.42 0.05
bx x 0 v = 2.8284271e-3*(sin(2*pi*10e6*time) + sin(2*pi*11e6*time))
by y 0 v = v(x) - 100*v(x)*v(x)*v(x)
rx x 0 1k
ry y 0 1k
.control
tran 0.5n 1u 0 0.5n
let window_from = 0
let window_to = 1u
let wave = v(y)
let tone_hz = 10e6
.include ../../../benches/measure/tone_amplitude.inc
let fund_lo = tone_amp
let tone_hz = 11e6
.include ../../../benches/measure/tone_amplitude.inc
let fund_hi = tone_amp
let tone_hz = 9e6
.include ../../../benches/measure/tone_amplitude.inc
let im3_lo = tone_amp
let tone_hz = 12e6
.include ../../../benches/measure/tone_amplitude.inc
let im3_hi = tone_amp
let tone_emf = 2.8284271e-3
let source_ohm = 100
.include ../../../benches/measure/two_tone.inc
print tone_dbm im3_rejection_db iip3_dbm
.endc
.end
