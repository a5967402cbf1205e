iq: Q at 0.9 of I in exact quadrature

* 10*log10(3.61/0.01) = 25.575 dB of image rejection and
* 20*log10(1/0.9) = 0.915 dB of gain error.
* expect image_rejection_db 25.575 0.01
* expect iq_gain_error_db 0.9151 0.001
* expect iq_gain_ratio 0.9 0.0001
* expect iq_phase_error_deg 0 0.01

vi i 0 sin(0 0.4 10meg 0 0 110)
vq q 0 sin(0 0.36 10meg 0 0 200)
ri i 0 1k
rq q 0 1k

.control
tran 0.1n 300n 0 0.1n
let wave_i = v(i)
let wave_q = v(q)
let tone_hz = 10meg
let window_from = 100n
let window_to = 300n
.include ../../../benches/measure/iq_balance.inc
print iq_gain_ratio iq_gain_error_db iq_phase_signed_deg iq_phase_error_deg image_rejection_db
.endc
.end
