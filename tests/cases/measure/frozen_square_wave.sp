frozen phases: ideal square-wave switching of 3 over 1000 equal phases
* expect c1_mag 1.909859 0.0001
* expect c1_re 0 0.0001
* expect c1_im -1.909859 0.0001
v1 a 0 1
r1 a 0 1
.control
op

* switch the RF transfer from +3 to -3 at half period
let phases = 1000
let phase_weight = vector(phases) * 0 + 1 / phases
let phase_angle = 2 * pi * (vector(phases) + 0.5) / phases
let rf_transfer_re = 3 * (1 - 2 * (phase_angle gt pi))
let rf_transfer_im = vector(phases) * 0
let if_transfer_re = vector(phases) * 0 + 1
let if_transfer_im = vector(phases) * 0

* leave the circuit quiet
let output_noise = vector(phases) * 0
let rf_noise = vector(phases) * 0
let mixer_count = 1
let pma_count = 1
let mixer_noise = vector(phases) * 0
let mixer_transfer_re = vector(phases) * 0 + 1
let mixer_transfer_im = vector(phases) * 0
let pma_noise = vector(phases) * 0
let rf_noise_factor = 1
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print c1_mag c1_re c1_im
.endc
.end
