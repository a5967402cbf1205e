frozen phases: two mixer and three PMA devices, stored phase after phase
* expect mixer_flicker 9 1e-9
* expect mixer_flicker_average 13 1e-9
* expect pma_flicker 12 1e-9
* expect white 1 1e-9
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

* give one mixer device a turning transfer and the other a steady one
* Read device after device instead, these would give 6.5 and 13.5.
let mixer_count = 2
compose mixer_noise values 2 3 2 3
compose mixer_transfer_re values 4 0 (-0.5) 0
compose mixer_transfer_im values 0 3 0 0.2

* give three PMA devices amplitudes that average 2 each over the phases
let pma_count = 3
compose pma_noise values 1 2 3 3 2 1

* add white noise of 1
compose output_noise values 29 29
compose rf_noise values 1 1
let rf_noise_factor = 1
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print mixer_flicker mixer_flicker_average pma_flicker white
.endc
.end
