chain model: a stage past its turning point holds its output

* lna_k3 = -10 per V^2 turns at a pin amplitude of 0.1826 V. The fundamental
* of the clipped cubic is 0.12469 at 0.15 V and 0.15352 at 0.6 V, a ratio of
* 1.2313. Without the clip the cubic folds back and the ratio is about 8.
* expect ratio 1.2313 0.01

venv env 0 pwl(0 0.3 150n 0.3 151n 1.2 400n 1.2)
brf_p rf_src_p 0 v = 0.5*v(env)*sin(2*pi*2360meg*time)
brf_n rf_src_n 0 v = -0.5*v(env)*sin(2*pi*2360meg*time)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
nchain rf_p rf_n if_p if_n chain_model
.model chain_model bentune_chain lna_gm=0.02 lna_k3=-10 tank_r=1000 tank_f0=2.35e9 tank_q=8 mix_gain=0.5 mix_pole=300e6 pma_gain=4 pma_rout=1.59e3
cif_p if_p 0 1p
cif_n if_n 0 1p
.options reltol=1e-5 vntol=1e-9

.control
pre_osdi ../../../build/model/bentune_chain.osdi
save v(if_p) v(if_n)
tran 5p 301n 0 5p
let wave = v(if_p) - v(if_n)
let tone_hz = 10meg
let window_from = 50n
let window_to = 150n
.include ../../../benches/measure/tone_amplitude.inc
let low = tone_amp
let window_from = 200n
let window_to = 300n
.include ../../../benches/measure/tone_amplitude.inc
let high = tone_amp
let ratio = high/low
print ratio
.endc
.end
