iq: Q leading I by exactly 90 degrees

* Both tones at 0.3 V, I at 20 degrees and Q at 110. The error from
* quadrature reads 0 and the image rejection its cap of 100 dB.
* expect iq_phase_error_deg 0 0.01
* expect iq_gain_error_db 0 0.001
* expect image_rejection_db 100 0.01

vi i 0 sin(0 0.3 10meg 0 0 110)
vq q 0 sin(0 0.3 10meg 0 0 200)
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
