iq: no Q wave given
* expect fail
vi i 0 sin(0 0.3 10meg 0 0 110)
ri i 0 1k
.control
tran 0.1n 300n 0 0.1n
let wave_i = v(i)
let tone_hz = 10meg
let window_from = 100n
let window_to = 300n
.include ../../../benches/measure/iq_balance.inc
print iq_gain_ratio iq_phase_error_deg image_rejection_db
.endc
.end
