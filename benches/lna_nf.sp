bentune lna_nf: LNA noise figure at the best code, loaded by both mixers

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
* The source resistors are noiseless here, and their noise at 290 K is added
* from the measured transfer, because an instance temp= on a resistor is
* taken relative to TNOM in ngspice.
vrf_p rf_src_p 0 dc 0 ac 0.5 sin(0 0 2350meg)
vrf_n rf_src_n 0 dc 0 ac 0.5 180 sin(0 0 2350meg)
rrf_p rf_src_p rf_p 50 noisy=0
rrf_n rf_src_n rf_n 50 noisy=0

* supply level for the code bits in .control
.csparam supply = {vdd}

* ngspice's noise analysis runs on its Sparse solver only, not on KLU, which
* signoff/bentune.toml sets for every other deck.
.options sparse

.control
save v(dp) v(dn) v(vbp_mix) v(vbp_mix_q)

* find the code that the tester procedure picks
.include measure/code_search.inc
let best = search_code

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
  echo "Error: lna_nf: the Q folding bias is off its line with q_en high"
end
if vbp_mix_q_off_v < supply - 0.05
  echo "Error: lna_nf: the Q folding bias is not at vdd with q_en low"
end

* tank gain at that code with the detector off, as in normal mode
ac lin 1 2350meg 2350meg
set gain_plot = $curplot
setplot const
let top = mag({$gain_plot}.v(dp) - {$gain_plot}.v(dn))
destroy $gain_plot

* noise at 2350 MHz at that code
save all
noise v(dp,dn) vrf_p lin 1 2350meg 2350meg 1

* add the source's noise at 290 K through the tank gain
let transfer = top
let source_ohm = 100
.include measure/noise_figure.inc
let best_code = best
let tank_gain = top
print best_code tank_gain nf_db

* write NF from 2200 to 2500 MHz at the best code, 5 MHz steps
delete all
save v(dp) v(dn)
ac lin 61 2200meg 2500meg
let sweep_gain = mag(v(dp) - v(dn))
set gain_plot = $curplot

* The noise plot holds its spectra only under save all, and the spectra
* are the plot before the integrated totals that noise leaves current.
save all
noise v(dp,dn) vrf_p lin 61 2200meg 2500meg 1
setplot previous
let transfer = {$gain_plot}.sweep_gain
let source_ohm = 100
.include measure/noise_figure.inc
let nf_sweep_db = nf_db
set wr_singlescale
set wr_vecnames
wrdata nf_sweep.dat nf_sweep_db
.endc

.end
