two tone: cubic with a known IP3, tones at 2360 and 2361 MHz on 20 ps steps
* The twotone bench's time step, so the numerical floor of the tone reading
* at RF must sit well below an IM3 product 64 dB down. The default reltol of
* 1e-3 leaves about 1 uV of error on each node, as large as that product, so
* the tolerances are those of the bench's reading of the LNA alone.
* expect iip3_dbm -17.782 0.1
* expect tone_dbm -50 0.001
.options reltol=1e-5 vntol=1e-9
bx x 0 v = 2.8284271e-3*(sin(2*pi*2360e6*time) + sin(2*pi*2361e6*time))
by y 0 v = v(x) - 100*v(x)*v(x)*v(x)
rx x 0 1k
ry y 0 1k
.control
tran 20p 1.2u 0 20p
let window_from = 0.2u
let window_to = 1.2u
let wave = v(y)
let tone_hz = 2360e6
.include ../../../benches/measure/tone_amplitude.inc
let fund_lo = tone_amp
let tone_hz = 2361e6
.include ../../../benches/measure/tone_amplitude.inc
let fund_hi = tone_amp
let tone_hz = 2359e6
.include ../../../benches/measure/tone_amplitude.inc
let im3_lo = tone_amp
let tone_hz = 2362e6
.include ../../../benches/measure/tone_amplitude.inc
let im3_hi = tone_amp
let tone_emf = 2.8284271e-3
let source_ohm = 100
.include ../../../benches/measure/two_tone.inc
print tone_dbm im3_rejection_db iip3_dbm
.endc
.end
