chain model: input IP3 of a cubic LNA against its closed form

* With lna_k3 = -10 per V^2 and every other stage linear, the IM3 products
* meet the fundamentals at a pin amplitude of sqrt(4/(3 x 10)) = 0.3651 V.
* The input is matched, so the EMF is twice that, 0.7303 V, and each tone's
* available power from 100 ohm is 10 log(0.7303^2/800/1 mW) = -1.76 dBm.
* expect iip3_dbm -1.76 0.1

venv env 0 0.02
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*2360meg*time) + sin(2*pi*2361meg*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*2360meg*time) + sin(2*pi*2361meg*time))
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
nchain rf_p rf_n if_p if_n chain_model
.model chain_model bentune_chain lna_gm=0.02 lna_k3=-10 tank_r=1000 tank_f0=2.35e9 tank_q=8 mix_gain=0.5 mix_pole=300e6 pma_gain=4 pma_rout=1.59e3
cif_p if_p 0 1p
cif_n if_n 0 1p
.options reltol=1e-5 vntol=1e-9

.control
pre_osdi ../../../build/model/bentune_chain.osdi
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p 1.051u 0 5p
let window_from = 50n
let window_to = 1.05u
let wave = v(if_p) - v(if_n)
let tone_hz = 10meg
.include ../../../benches/measure/tone_amplitude.inc
let fund_lo = tone_amp
let tone_hz = 11meg
.include ../../../benches/measure/tone_amplitude.inc
let fund_hi = tone_amp
let tone_hz = 9meg
.include ../../../benches/measure/tone_amplitude.inc
let im3_lo = tone_amp
let tone_hz = 12meg
.include ../../../benches/measure/tone_amplitude.inc
let im3_hi = tone_amp
let tone_emf = 0.02
let source_ohm = 100
.include ../../../benches/measure/two_tone.inc
print iip3_dbm
.endc
.end
