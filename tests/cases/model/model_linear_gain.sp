chain model: linear gain against its closed form

* Tank 1 kohm, Q 8 at 2350 MHz, read at 2360 MHz: |Z| = 997.2 ohm. With
* 20 mS, a mixer gain of 0.5 behind a 300 MHz pole and a PMA gain of 4 into
* 1.59 kohm and 1 pF, the gain at a 10 MHz IF is 39.69 (31.97 dB).
* expect gain 39.688 0.05
* expect pin 5e-3 2e-5

vrf_p rf_src_p 0 sin(0 5m 2360meg)
vrf_n rf_src_n 0 sin(0 -5m 2360meg)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
nchain rf_p rf_n if_p if_n chain_model
.model chain_model bentune_chain lna_gm=0.02 tank_r=1000 tank_f0=2.35e9 tank_q=8 mix_gain=0.5 mix_pole=300e6 pma_gain=4 pma_rout=1.59e3
cif_p if_p 0 1p
cif_n if_n 0 1p
.options reltol=1e-5 vntol=1e-9

.control
pre_osdi ../../../build/model/bentune_chain.osdi
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p 301n 0 5p
let window_from = 200n
let window_to = 300n
let wave = v(if_p) - v(if_n)
let tone_hz = 10meg
.include ../../../benches/measure/tone_amplitude.inc
let out = tone_amp
let wave = v(rf_p) - v(rf_n)
let tone_hz = 2360meg
.include ../../../benches/measure/tone_amplitude.inc
let pin = tone_amp
let gain = out/pin
print pin gain
.endc
.end
