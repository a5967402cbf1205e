frozen phases: RF factor 2, white noise and flicker each equal to the source
* expect c1_mag 2 0.0001
* expect source_out 1.28124e-17 1e-22
* expect nf_dsb_db 6.0206 0.001
* expect nf_white_db 4.7712 0.001
* expect nf_flicker_db 3.0103 0.001
v1 a 0 1
r1 a 0 1
.control
op

* convert with |c1| = 2
compose phase_weight values 0.5 0.5
compose phase_angle values 1.5707963268 4.7123889804
compose rf_transfer_re values 2 (-2)
compose rf_transfer_im values 0 0
compose if_transfer_re values 1 1
compose if_transfer_im values 0 0

* add white noise and PMA flicker, each of the source's output power
* Both sidebands of 100 ohm at 290 K give 2 |c1|^2 4 k T R, or
* 1.28124e-17 V^2/Hz, at the IF.
let mixer_count = 1
compose mixer_noise values 0 0
compose mixer_transfer_re values 1 1
compose mixer_transfer_im values 0 0
let pma_count = 1
compose pma_noise values 3.579444e-9 3.579444e-9
compose rf_noise values 0.3e-17 0.3e-17
let output_noise = rf_noise + 2 * 1.2812423e-17
let rf_noise_factor = 2
let source_ohm = 100

.include ../../../benches/measure/frozen_phase_noise.inc
print c1_mag source_out nf_dsb_db nf_white_db nf_flicker_db
.endc
.end
