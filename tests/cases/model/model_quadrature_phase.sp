chain model: AM-PM of a quadrature cubic, sign and size

* With lna_q3 = +10 per V^2 and nothing else nonlinear, the fundamental at a
* pin amplitude A is turned by atan(3/4 x 10 x A^2): 4.289 deg at 0.1 V
* against 0.0004 deg at 0.005 V, leading. The two levels differ by 4.289 deg.
* expect turn_deg 4.289 0.05
* expect pin_high 0.1 0.001

venv env 0 pwl(0 0.01 150n 0.01 151n 0.2 400n 0.2)
brf_p rf_src_p 0 v = 0.5*v(env)*sin(2*pi*2360meg*time)
brf_n rf_src_n 0 v = -0.5*v(env)*sin(2*pi*2360meg*time)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
nchain rf_p rf_n if_p if_n chain_model
.model chain_model bentune_chain lna_gm=0.02 lna_q3=10 tone_freq=2.36e9 tank_r=1000 tank_f0=2.35e9 tank_q=8 mix_gain=0.5 mix_pole=300e6 pma_gain=4 pma_rout=1.59e3
cif_p if_p 0 1p
cif_n if_n 0 1p
.options reltol=1e-5 vntol=1e-9

.control
pre_osdi ../../../build/model/bentune_chain.osdi
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p 301n 0 5p
let tone_hz = 10meg
let wave = v(if_p) - v(if_n)
let window_from = 50n
let window_to = 150n
.include ../../../benches/measure/tone_amplitude.inc
let low = tone_in_phase - j(tone_quadrature)
let window_from = 200n
let window_to = 300n
.include ../../../benches/measure/tone_amplitude.inc
let high = tone_in_phase - j(tone_quadrature)
let wave = v(rf_p) - v(rf_n)
let tone_hz = 2360meg
.include ../../../benches/measure/tone_amplitude.inc
let pin_high = tone_amp
let turn_deg = 180/pi*ph(high/low)
print turn_deg pin_high
.endc
.end
