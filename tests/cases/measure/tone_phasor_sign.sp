tone: phasor of a tone 30 degrees ahead, in phase minus j quadrature

* cos(wt + 30 deg) at 0.5 V must read as a phasor of 0.5 at
* +30 degrees, which the model bench's gain phasors rely on. A sine
* source at phase 120 degrees is cos(wt + 30 deg).
* expect phase_deg 30 0.05
* expect amplitude 0.5 0.001

v1 a 0 sin(0 0.5 10meg 0 0 120)
r1 a 0 1k

.control
tran 0.5n 1u 0 0.5n
let wave = v(a)
let tone_hz = 10meg
let window_from = 100n
let window_to = 1u
.include ../../../benches/measure/tone_amplitude.inc
let amplitude = tone_amp
let phasor = tone_in_phase - j(tone_quadrature)
let phase_deg = 180/pi*ph(phasor)
print phase_deg amplitude
.endc
.end
