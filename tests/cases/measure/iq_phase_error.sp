iq: equal tones 3 degrees short of quadrature, Q at 0.95 of I

* Q leads I by 87 degrees, so the signed error is -3 degrees, and
* 10*log10((1 + 1.9 cos 3deg + 0.9025)/(1 - 1.9 cos 3deg + 0.9025))
* = 28.719 dB. The readings are inverted differential pairs, as at the
* IF pins.
* expect iq_phase_signed_deg -3 0.01
* expect iq_phase_error_deg 3 0.01
* expect iq_gain_error_db 0.4455 0.001
* expect image_rejection_db 28.719 0.01

vi_p i_p 0 sin(0.9 0.2 10meg 0 0 110)
vi_n i_n 0 sin(0.9 -0.2 10meg 0 0 110)
vq_p q_p 0 sin(0.9 0.19 10meg 0 0 197)
vq_n q_n 0 sin(0.9 -0.19 10meg 0 0 197)
ri_p i_p 0 1k
ri_n i_n 0 1k
rq_p q_p 0 1k
rq_n q_n 0 1k

.control
tran 0.1n 300n 0 0.1n
let wave_i = v(i_p) - v(i_n)
let wave_q = v(q_p) - v(q_n)
let tone_hz = 10meg
let window_from = 100n
let window_to = 300n
.include ../../../benches/measure/iq_balance.inc
print iq_gain_ratio iq_gain_error_db iq_phase_signed_deg iq_phase_error_deg image_rejection_db
.endc
.end
