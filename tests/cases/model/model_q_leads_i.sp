chain model: Q output leading I by 90 degrees above the LO

* With the Q mixer's gain at 0.9 of the I mixer's and everything else
* linear, a tone at 2360 MHz gives a Q IF 0.9 of the I IF, leading it by
* exactly 90 degrees, so 25.575 dB of image rejection.
* expect iq_phase_error_deg 0 0.01
* expect iq_gain_ratio 0.9 0.0005
* expect image_rejection_db 25.575 0.05

vrf_p rf_src_p 0 sin(0 5m 2360meg)
vrf_n rf_src_n 0 sin(0 -5m 2360meg)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
nchain rf_p rf_n if_p if_n if_q_p if_q_n chain_model
.model chain_model bentune_chain lna_gm=0.02 tank_r=1000 tank_f0=2.35e9 tank_q=8 mix_gain=0.5 mix_gain_q=0.45 mix_pole=300e6 pma_gain=4 pma_rout=1.59e3
cif_p if_p 0 1p
cif_n if_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
.options reltol=1e-5 vntol=1e-9

.control
pre_osdi ../../../build/model/bentune_chain.osdi
save v(if_p) v(if_n) v(if_q_p) v(if_q_n)
tran 5p 301n 0 5p
let wave_i = v(if_p) - v(if_n)
let wave_q = v(if_q_p) - v(if_q_n)
let tone_hz = 10meg
let window_from = 100n
let window_to = 300n
.include ../../../benches/measure/iq_balance.inc
print iq_gain_ratio iq_phase_signed_deg iq_phase_error_deg image_rejection_db
.endc
.end
