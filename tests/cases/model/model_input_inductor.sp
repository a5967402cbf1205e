chain model: input admittance with a parallel inductor

* 100 ohm in parallel with 2 nH at 2360 MHz is 8.08 + j27.26 ohm, so 10 mV of
* EMF from 100 ohm leaves 10 mV x 28.43/111.47 = 2.551 mV at the pins.
* expect pin 2.551e-3 2e-5

vrf_p rf_src_p 0 sin(0 5m 2360meg)
vrf_n rf_src_n 0 sin(0 -5m 2360meg)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
nchain rf_p rf_n if_p if_n chain_model
.model chain_model bentune_chain rin=100 inverse_lin=5e8 lna_gm=0.02 tank_r=1000 tank_f0=2.35e9 tank_q=8 mix_gain=0.5 mix_pole=300e6 pma_gain=4 pma_rout=1.59e3
cif_p if_p 0 1p
cif_n if_n 0 1p
.options reltol=1e-5 vntol=1e-9

.control
pre_osdi ../../../build/model/bentune_chain.osdi
save v(rf_p) v(rf_n)
tran 5p 101n 0 5p
let window_from = 50n
let window_to = 100n
let wave = v(rf_p) - v(rf_n)
let tone_hz = 2360meg
.include ../../../benches/measure/tone_amplitude.inc
let pin = tone_amp
print pin
.endc
.end
