bentune lna_core: input match and transconductance of the LNA core alone

.include ../spice/lna.spice

* core in high mode: M2b's gate line on vcas, M2c's on vss
xcore gp gn sp sn dp dn vcas vcas vss vdd vss lna_core
xinput rf_p rf_n gp gn sp sn vb_lna vss lna_input

vdd vdd 0 {vdd}
vss vss 0 0

* drains on a fixed AC ground, sensed for current
vdp dp 0 {vdd}
vdn dn 0 {vdd}

* Servo the gate bias to 2.3 mA a side at every corner. The 1 H choke keeps
* the servo out of the AC run.
bservo servo 0 v = 0.8 + 2e4*(4.6e-3 + i(vdp) + i(vdn))
lchoke servo vb_lna 1

* cascode gate at the bias cell's level (1.27 to 1.32 V over the corners)
vcas vcas 0 1.3

* 1 V differential source, 50 ohm a side
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.control
save v(rf_p) v(rf_n) v(gp) v(gn) v(vb_lna) i(vdp) i(vdn)

* bias point
op
let id_ma = -1000*i(vdp)
let gate_bias = v(vb_lna)
print id_ma gate_bias

* match over the band and transconductance from gate to drain
ac lin 11 2300meg 2400meg
let s11_db = db(2*(v(rf_p) - v(rf_n)) - 1)
let gm_ms_vector = 1000*mag((i(vdn) - i(vdp))/(v(gp) - v(gn)))
meas ac s11_max_db max s11_db from=2300meg to=2400meg
meas ac s11_2350_db find s11_db at=2350meg
meas ac gm_ms find gm_ms_vector at=2350meg
print s11_max_db s11_2350_db gm_ms
.endc

.end
