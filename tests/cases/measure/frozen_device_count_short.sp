frozen phases: one mixer entry short of two devices a phase
* expect fail
v1 a 0 1
r1 a 0 1
.control
op

* drop the last mixer noise entry
compose phase_weight values 0.5 0.5
compose phase_angle values 1.5707963268 4.7123889804
compose rf_transfer_re values 1 (-1)
compose rf_transfer_im values 0 0
compose if_transfer_re values 1 1
compose if_transfer_im values 0 0
compose output_noise values 1 1
compose rf_noise values 0 0
let mixer_count = 2
compose mixer_noise values 0.1 0.1 0.1
compose mixer_transfer_re values 1 1 1 1
compose mixer_transfer_im values 0 0 0 0
let pma_count = 1
compose pma_noise values 0.1 0.1
let rf_noise_factor = 1
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print nf_dsb_db
.endc
.end
