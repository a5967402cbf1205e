frozen phases: a mixer device whose transfer keeps its direction
* expect mixer_flicker 9 1e-9
* expect mixer_flicker_average 9 1e-9
* expect pma_flicker 1 1e-9
* expect flicker 10 1e-9
* expect white 9 1e-9
v1 a 0 1
r1 a 0 1
.control
op

* switch the conversion at half period
compose phase_weight values 0.5 0.5
compose phase_angle values 1.5707963268 4.7123889804
compose rf_transfer_re values 1 (-1)
compose rf_transfer_im values 0 0
compose if_transfer_re values 1 1
compose if_transfer_im values 0 0

* give the mixer device one direction of transfer at two magnitudes
let mixer_count = 1
compose mixer_noise values 3 3
compose mixer_transfer_re values 3 0.3
compose mixer_transfer_im values 4 0.4

* give the PMA device a steady amplitude
let pma_count = 1
compose pma_noise values 1 1

* add white noise of 9 to the device and RF-side noise
compose output_noise values 20 20
compose rf_noise values 1 1
let rf_noise_factor = 1
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print mixer_flicker mixer_flicker_average pma_flicker flicker white
.endc
.end
