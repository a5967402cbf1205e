bentune s11: input match at the best code, LNA loaded by both mixers

.include ../spice/lna.spice

* LNA, both mixers in their test-mode state, both PMAs, bias, q_bias and detector
xlna rf_p rf_n dp dn b0 b1 b2 low vb_lna vcas vdd vss lna
xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vss vdd vss mixer
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma cmfb vdd vss pma
xmix_q dp dn lo_q_p lo_q_n mq_p mq_n shunt vb_gm_q vbp_mix_q vb_lo_q_p vb_lo_q_n q_en_b vdd vss mixer
xinv_qen q_en vss vss vdd vdd q_en_b sky130_fd_sc_hd__inv_1
xpma_q mq_p mq_n if_q_p if_q_n vcm vbn_pma_q vbp_pma_q cmfb_q vdd vss pma
xqbias q_en test_en vb_gm vbp_mix vbn_pma vbp_pma vb_gm_q vbp_mix_q vbn_pma_q vbp_pma_q vb_lo_q_p vb_lo_q_n cmfb_q vdd vss q_bias
xbias ibias test_en vb_lna vcas vb_gm vbp_mix vb_lo_p vb_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias
xdet dp dn detector_en test_out vb_det vdd vss detector

vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg
vten test_en_src 0 {vdd}
rten test_en_src test_en 100
vdet detector_en_src 0 0
rdet detector_en_src detector_en 100
vqen q_en_src 0 {vdd}
rqen q_en_src q_en 100
ctest test_out 0 10p
cif_p if_p 0 1p
cif_n if_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rlo_q_p lo_q_p 0 50
rlo_q_n lo_q_n 0 50

* gain mode high, from logic levels through 100 ohm
vlow low_src 0 0
rlow low_src low 100
vshunt shunt_src 0 0
rshunt shunt_src shunt 100

* tank code, set by the search below
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100

* 1 V differential source, 50 ohm a side
vrf_p rf_src_p 0 dc 0 ac 0.5 sin(0 0 2350meg)
vrf_n rf_src_n 0 dc 0 ac 0.5 180 sin(0 0 2350meg)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* supply level for the code bits in .control
.csparam supply = {vdd}

.control
save v(dp) v(dn) v(rf_p) v(rf_n) v(vbp_mix) v(vbp_mix_q)

* find the code that the tester procedure picks
.include measure/code_search.inc
let best = search_code

* find the tank gain peak at each code, 5 MHz steps
* q_en stays high here, as in the search, because the shifts below say how
* far the tester's codes reach.
let peak_mhz = 0*vector(8)
let code = 0
while code < 8
  let level2 = floor(code/4)*supply
  let level1 = (floor(code/2) - 2*floor(code/4))*supply
  let level0 = (code - 2*floor(code/2))*supply
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  ac lin 221 1900meg 3000meg
  let tank = mag(v(dp) - v(dn))
  meas ac tank_peak_hz max_at tank from=1900meg to=3000meg
  if tank_peak_hz <= 1900meg or tank_peak_hz >= 3000meg
    echo "Error: s11: the tank peak lies outside the sweep"
  end
  let peak_mhz[code] = tank_peak_hz/1e6
  destroy
  let code = code + 1
end

* set that code
let bit2 = floor(best/4)
let bit1 = floor(best/2) - 2*bit2
let bit0 = best - 2*floor(best/2)
let level2 = bit2*supply
let level1 = bit1*supply
let level0 = bit0*supply
alter vb2 dc = $&level2
alter vb1 dc = $&level1
alter vb0 dc = $&level0

* read the Q bias line with q_en high, then turn the Q path off
* The search runs with q_en high as in the tester procedure, and every row
* below is taken with q_en low, the state in which the specification holds.
op
set bias_plot = $curplot
setplot const
let vbp_mix_v = {$bias_plot}.v(vbp_mix)
let vbp_mix_q_on_v = {$bias_plot}.v(vbp_mix_q)
destroy $bias_plot
alter vqen dc = 0
op
set bias_plot = $curplot
setplot const
let vbp_mix_q_off_v = {$bias_plot}.v(vbp_mix_q)
destroy $bias_plot
print vbp_mix_v vbp_mix_q_on_v vbp_mix_q_off_v
if abs(vbp_mix_q_on_v - vbp_mix_v) > 0.01
  echo "Error: s11: the Q folding bias is off its line with q_en high"
end
if vbp_mix_q_off_v < supply - 0.05
  echo "Error: s11: the Q folding bias is not at vdd with q_en low"
end

* sweep the band at that code
ac lin 11 2300meg 2400meg
let s11 = 2*(v(rf_p) - v(rf_n)) - 1
let s11_db = db(s11)
meas ac s11_max_db max s11_db from=2300meg to=2400meg
meas ac s11_2350_db find s11_db at=2350meg
let best_code = best

* shifts of every peak that codes 0 and 7 can still bring back to 2350 MHz
let shift_down_mhz = peak_mhz[0] - 2350
let shift_up_mhz = 2350 - peak_mhz[7]
echo "tank gain per code at 2350 MHz in test mode, V/V (0 up to 7):"
print search_gains
echo "tank gain peak per code, MHz (0 up to 7):"
print peak_mhz
print best_code s11_max_db s11_2350_db shift_down_mhz shift_up_mhz

* write S11 from 2200 to 2500 MHz at the best code, 5 MHz steps
ac lin 61 2200meg 2500meg
let s11_sweep_db = db(2*(v(rf_p) - v(rf_n)) - 1)
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.dat s11_sweep_db
destroy

* sweep the band in mid mode (shunt closed), then in low mode (steered too)
alter vshunt dc = $&supply
ac lin 11 2300meg 2400meg
set mode_plot = $curplot
setplot const
let s11_mid_db = vecmax(db(2*({$mode_plot}.v(rf_p) - {$mode_plot}.v(rf_n)) - 1))
alter vlow dc = $&supply
ac lin 11 2300meg 2400meg
set mode_plot = $curplot
setplot const
let s11_low_db = vecmax(db(2*({$mode_plot}.v(rf_p) - {$mode_plot}.v(rf_n)) - 1))
let s11_modes_max_db = s11_mid_db
if s11_low_db gt s11_modes_max_db
  let s11_modes_max_db = s11_low_db
end
print s11_mid_db s11_low_db s11_modes_max_db
.endc

.end
