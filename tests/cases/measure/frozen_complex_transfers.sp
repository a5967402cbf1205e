frozen phases: complex RF and IF transfers in quadrature
* expect c1_re 1.060660 0.0001
* expect c1_im 0 0.0001
* expect c1_mag 1.060660 0.0001
v1 a 0 1
r1 a 0 1
.control
op

* set transfers whose product is 1.5 j, then -1.5 j after half a period
* A square wave on four phases has a first harmonic of -j sqrt(2) / 2, so
* c1 is 1.5 sqrt(2) / 2.
let phases = 4
compose phase_weight values 0.25 0.25 0.25 0.25
let phase_angle = pi / 4 * (2 * vector(phases) + 1)
compose rf_transfer_re values 1 1 (-1) (-1)
compose rf_transfer_im values 1 1 (-1) (-1)
compose if_transfer_re values 0.75 0.75 0.75 0.75
compose if_transfer_im values 0.75 0.75 0.75 0.75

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
print c1_re c1_im c1_mag
.endc
.end
