frozen phases: three quarters of the period in the second phase
* expect c1_re 0.883883 0.0001
* expect c1_im -0.883883 0.0001
* expect c1_mag 1.25 0.0001
* expect white 0.875 1e-9
* expect mixer_flicker 0.390625 1e-9
* expect mixer_flicker_average 0.4375 1e-9
* expect pma_flicker 0.765625 1e-9
v1 a 0 1
r1 a 0 1
.control
op

* place each phase at the middle of its share of the period
compose phase_weight values 0.25 0.75
let phase_angle = pi * vector(2) + 0.25 * pi
compose rf_transfer_re values 2 (-1)
compose rf_transfer_im values 0 0
compose if_transfer_re values 1 1
compose if_transfer_im values 0 0

* hold one mixer and one PMA device at unequal amplitudes
let mixer_count = 1
compose mixer_noise values 1 0.5
compose mixer_transfer_re values 1 1
compose mixer_transfer_im values 0 0
let pma_count = 1
compose pma_noise values 0.5 1

* leave white noise of 2.75, then 0.25
compose output_noise values 5 2
compose rf_noise values 1 0.5
let rf_noise_factor = 1
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print c1_re c1_im c1_mag white mixer_flicker mixer_flicker_average pma_flicker
.endc
.end
