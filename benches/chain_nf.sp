chain noise figure at frozen LO phases

.include ../spice/lna.spice

* supply
vsup vdd 0 {vdd}
vgnd vss 0 0

* RF source, 100 ohm differential, 1 V EMF for AC
vrf_p src_p 0 dc 0 ac 0.5 sin(0 0 2350meg)
vrf_n src_n 0 dc 0 ac -0.5 sin(0 0 2350meg)
rsp src_p rf_p 50
rsn src_n rf_n 50

* LNA, its code set by the search below
xlna rf_p rf_n dp dn b0 b1 b2 low vb_lna vcas vdd vss lna
vb0 b0_src 0 0
vb1 b1_src 0 0
vb2 b2_src 0 0
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100

* LO generator at rest, 50 ohm a side
vlo_src_p lo_src_p 0 dc 0 ac 0
vlo_src_n lo_src_n 0 dc 0 ac 0
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* gain mode high, from logic levels through 100 ohm
vlow low_src 0 0
rlow low_src low 100
vshunt shunt_src 0 0
rshunt shunt_src shunt 100

* frozen LO phase, DC gate levels through 1 kohm
vgate_p gate_src_p 0 0.6
vgate_n gate_src_n 0 0.6
rgate_p gate_src_p glo_p 1k
rgate_n gate_src_n glo_n 1k

xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix glo_p glo_n vss vdd vss mixer

xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma cmfb vdd vss pma
cload_p if_p 0 1p
cload_n if_n 0 1p

* Q path on the same tank, q_en from a logic level through 100 ohm
xmix_q dp dn lo_q_p lo_q_n mq_p mq_n shunt vb_gm_q vbp_mix_q vb_lo_q_p vb_lo_q_n q_en_b vdd vss mixer
xinv_qen q_en vss vss vdd vdd q_en_b sky130_fd_sc_hd__inv_1
xpma_q mq_p mq_n if_q_p if_q_n vcm vbn_pma_q vbp_pma_q cmfb_q vdd vss pma
xqbias q_en test_en vb_gm vbp_mix vbn_pma vbp_pma vb_gm_q vbp_mix_q vbn_pma_q vbp_pma_q vb_lo_q_p vb_lo_q_n cmfb_q vdd vss q_bias
rlo_q_p lo_q_p 0 50
rlo_q_n lo_q_n 0 50
cload_q_p if_q_p 0 1p
cload_q_n if_q_n 0 1p
vqen q_en_src 0 {vdd}
rqen q_en_src q_en 100

* bias from the bench current, its LO outputs left open
xbias ibias test_en vb_lna vcas vb_gm vbp_mix nc_lo_p nc_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias
iref vdd ibias 20u
rref vdd ibias 1meg
vtest test_en 0 0

* detector on the tank, its enable set by the code search
xdet dp dn detector_en test_out vb_det vdd vss detector
vdet detector_en_src 0 0
rdet detector_en_src detector_en 100
ctest test_out 0 10p

* AC injections across the mixer devices, drain to source, idle at zero
iinj_x xmix.xn xmix.xp dc 0 ac 0
iinj_mq1 m_p xmix.xp dc 0 ac 0
iinj_mq2 m_n xmix.xp dc 0 ac 0
iinj_mq3 m_p xmix.xn dc 0 ac 0
iinj_mq4 m_n xmix.xn dc 0 ac 0
iinj_m1p xmix.xp xmix.tail_p dc 0 ac 0
iinj_m1n xmix.xn xmix.tail_n dc 0 ac 0
iinj_mtp xmix.tail_p vss dc 0 ac 0
iinj_mtn xmix.tail_n vss dc 0 ac 0
iinj_mfp xmix.xp vdd dc 0 ac 0
iinj_mfn xmix.xn vdd dc 0 ac 0
iinj_mbr xmix.vgm vdd dc 0 ac 0
iinj_mgr xmix.vgm xmix.vrs dc 0 ac 0

* ngspice's noise analysis runs on its Sparse solver only, not on KLU, which
* signoff/bentune.toml sets for every other deck.
.options sparse

.control
echo "chain_nf: the DSB noise figure is an estimate from .noise at frozen LO phases, since ngspice has no periodic noise analysis"

* LO and source constants
let vdd_value = @vsup[dc]
let vb_lo = vdd_value / 3
let lo_period = 1 / 2.35e9
let lo_ramp = 62.5e-12
let lo_edge_gain = 3
let lo_amplitude = 0.6
let rsource = 100
let tref = 290

* phase grid, 16 points in the 62.5 ps about each crossing and 4 on each plateau
* The LO is the transient benches' tanh-edged square wave (49 ps from 10 to 90 %).
let nramp = 16
let nflat = 4
let nphase = 2 * nramp + 2 * nflat
let dt_ramp = lo_ramp / nramp
let dt_flat = (lo_period / 2 - lo_ramp) / nflat
echo "chain_nf: vb_lo $&vb_lo V, $&nphase phases"

* Every analysis is read back into the constants plot and then destroyed,
* so the accumulators below survive the loop and memory stays flat.

* pick the code of the tester procedure, both quads in their test-mode state
* test_en is raised for the search alone, so that q_bias holds the Q quad as
* the tester finds it. The bias cell's LO outputs are open in this bench.
alter vgate_p dc = 0
alter vgate_n dc = vdd_value
alter vtest dc = vdd_value
let supply = vdd_value
.include measure/code_search.inc
let best_code = search_code
echo "chain_nf: code $&best_code chosen"

* read the Q bias line with q_en high, then leave test mode and turn the Q path off
* The search runs with q_en high as in the tester procedure, and every
* analysis below is taken with q_en low, the state in which the
* specification holds.
op
set last = $curplot
setplot const
let vbp_mix_v = {$last}.v(vbp_mix)
let vbp_mix_q_on_v = {$last}.v(vbp_mix_q)
destroy all
alter vtest dc = 0
alter vqen dc = 0
op
set last = $curplot
setplot const
let vbp_mix_q_off_v = {$last}.v(vbp_mix_q)
destroy all
print vbp_mix_v vbp_mix_q_on_v vbp_mix_q_off_v
if abs(vbp_mix_q_on_v - vbp_mix_v) > 0.01
  echo "Error: chain_nf: the Q folding bias is off its line with q_en high"
end
if vbp_mix_q_off_v < vdd_value - 0.05
  echo "Error: chain_nf: the Q folding bias is not at vdd with q_en low"
end

* measure the LO swing that reaches the quad gates, at the crossing
alter vgate_p dc = vb_lo
alter vgate_n dc = vb_lo
alter vrf_p ac = 0
alter vrf_n ac = 0
alter vlo_src_p ac = 1
ac lin 1 2350meg 2350meg
set last = $curplot
setplot const
let lo_coupling = mag({$last}.v(xmix.glp))
destroy all
alter vlo_src_p ac = 0
alter vrf_p ac = 0.5
alter vrf_n ac = -0.5
echo "chain_nf: LO coupling to the gates $&lo_coupling"

* high mode, the state of the locked row
* Mid and low modes would triple the run and are judged by no row, so CI
* leaves them out.

* RF-side noise factor at the Gm gates, in a switched phase
* Every source ahead of the Gm pair reaches the quad through the same Gm
* current, so this ratio holds in every phase.
let temp_k = @rsp[temp] + 273.15
alter vgate_p dc = vb_lo - lo_coupling * lo_amplitude
alter vgate_n dc = vb_lo + lo_coupling * lo_amplitude
noise v(xmix.gp, xmix.gn) vrf_p lin 1 2350meg 2350meg 1
set last = $curplot
setplot const
let total_rf = {$last}.onoise_spectrum^2
let source_rf = {$last}.onoise_rsp^2 + {$last}.onoise_rsn^2
let f_rf = 1 + (total_rf - source_rf) / source_rf * temp_k / tref
destroy all

* measure the pin voltage for the conversion gain
ac lin 1 2350meg 2350meg
set last = $curplot
setplot const
let pins = mag({$last}.v(rf_p) - {$last}.v(rf_n))
destroy all

* flicker vectors of the mixer devices, in the order of the injections
set mixer_devices = ( mq1 mq2 mq3 mq4 m1p m1n mtp mtn mfp mfn mbr mgr )
set mixer_flicker = ( onoise.m.xmix.xmq1.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xmq2.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xmq3.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xmq4.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xm1p.msky130_fd_pr__nfet_01v8.1overf onoise.m.xmix.xm1n.msky130_fd_pr__nfet_01v8.1overf onoise.m.xmix.xmtp.msky130_fd_pr__nfet_01v8.1overf onoise.m.xmix.xmtn.msky130_fd_pr__nfet_01v8.1overf onoise.m.xmix.xmfp.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xmfn.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xmbr.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xmix.xmgr.msky130_fd_pr__nfet_01v8.1overf )
let nmixer = 12

* flicker vectors of the PMA devices
* The PMA follows the quad, so each of its devices reaches the IF with one
* sign in every phase and needs no injection.
set pma_flicker = ( onoise.m.xpma.xm1p.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xm1n.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xm3p.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xpma.xm3n.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xm6p.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xpma.xm6n.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xpma.xm8p.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xm8n.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xme1.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xpma.xme2.msky130_fd_pr__nfet_01v8_lvt.1overf onoise.m.xpma.xml1.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xml2.msky130_fd_pr__pfet_01v8_lvt.1overf onoise.m.xpma.xmet.msky130_fd_pr__nfet_01v8.1overf )
let npma = 14

* per-phase records for the reduction
* A complex value written into one element of a real vector becomes zero
* without a warning, so the transfers are kept as real and imaginary parts.
let quad_min = 1e3
let phase_weight = vector(nphase) * 0
let phase_angle = vector(nphase) * 0
let rf_transfer_re = vector(nphase) * 0
let rf_transfer_im = vector(nphase) * 0
let if_transfer_re = vector(nphase) * 0
let if_transfer_im = vector(nphase) * 0
let output_noise = vector(nphase) * 0
let rf_noise = vector(nphase) * 0
let mixer_noise = vector(nphase * nmixer) * 0
let mixer_transfer_re = vector(nphase * nmixer) * 0
let mixer_transfer_im = vector(nphase * nmixer) * 0
let pma_noise = vector(nphase * npma) * 0
let mixer_count = nmixer
let pma_count = npma

* step through one LO period, lo_p rising first
let k = 0
while k lt nphase
  if k lt nramp
    let t = (k + 0.5) * dt_ramp
    let w = dt_ramp / lo_period
  else
    if k lt nramp + nflat
      let t = lo_ramp + (k - nramp + 0.5) * dt_flat
      let w = dt_flat / lo_period
    else
      if k lt 2 * nramp + nflat
        let t = lo_period / 2 + (k - nramp - nflat + 0.5) * dt_ramp
        let w = dt_ramp / lo_period
      else
        let t = lo_period / 2 + lo_ramp + (k - 2 * nramp - nflat + 0.5) * dt_flat
        let w = dt_flat / lo_period
      end
    end
  end
  let lo = lo_amplitude * tanh(lo_edge_gain * sin(2 * pi * (t - lo_ramp / 2) / lo_period)) / tanh(lo_edge_gain)
  let phase_weight[k] = w
  let phase_angle[k] = 2 * pi * t / lo_period
  alter vgate_p dc = vb_lo + lo_coupling * lo
  alter vgate_n dc = vb_lo - lo_coupling * lo

  * report the quad currents of this phase
  op
  set last = $curplot
  setplot const
  let x_v = {$last}.v(xmix.xp)
  destroy all
  let q1 = @m.xmix.xmq1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e3
  let q2 = @m.xmix.xmq2.msky130_fd_pr__pfet_01v8_lvt[id] * 1e3
  let q3 = @m.xmix.xmq3.msky130_fd_pr__pfet_01v8_lvt[id] * 1e3
  let q4 = @m.xmix.xmq4.msky130_fd_pr__pfet_01v8_lvt[id] * 1e3
  let quad = q1 + q2 + q3 + q4
  if quad lt quad_min
    let quad_min = quad
  end
  let t_ps = t * 1e12
  echo "chain_nf: phase $&k at $&t_ps ps, quad mA $&q1 $&q2 $&q3 $&q4, xp $&x_v V"

  * RF transfer from the source EMF to the quad sources
  ac lin 1 2350meg 2350meg
  set last = $curplot
  setplot const
  let ax = {$last}.v(xmix.xp) - {$last}.v(xmix.xn)
  let rf_transfer_re[k] = real(ax)
  let rf_transfer_im[k] = imag(ax)
  destroy all

  * IF transfer from the quad sources
  alter vrf_p ac = 0
  alter vrf_n ac = 0
  alter iinj_x acmag = 1
  ac lin 1 1meg 1meg
  set last = $curplot
  setplot const
  let gv = ({$last}.v(if_p) - {$last}.v(if_n)) / ({$last}.v(xmix.xp) - {$last}.v(xmix.xn))
  let if_transfer_re[k] = real(gv)
  let if_transfer_im[k] = imag(gv)
  destroy all
  alter iinj_x acmag = 0

  * record each mixer device's transfer to the IF
  let i = 0
  foreach dev $mixer_devices
    alter iinj_$dev acmag = 1
    ac lin 1 1meg 1meg
    set last = $curplot
    setplot const
    let h = {$last}.v(if_p) - {$last}.v(if_n)
    let mixer_transfer_re[k * nmixer + i] = real(h)
    let mixer_transfer_im[k * nmixer + i] = imag(h)
    destroy all
    alter iinj_$dev acmag = 0
    let i = i + 1
  end
  alter vrf_p ac = 0.5
  alter vrf_n ac = -0.5

  * record the 1 MHz output noise and its flicker parts
  * The source and the Gm gate resistors of both mixers are left out here
  * because they act at RF, where the RF-side factor above counts them.
  noise v(if_p, if_n) vrf_p lin 1 1meg 1meg 1
  set last = $curplot
  setplot const
  let output_noise[k] = {$last}.onoise_spectrum^2
  let rf_side = {$last}.onoise_rsp^2 + {$last}.onoise_rsn^2
  let rf_side = rf_side + {$last}.onoise_r.xmix.xrbp.rbody^2 + {$last}.onoise_r.xmix.xrbp.rhead^2
  let rf_side = rf_side + {$last}.onoise_r.xmix.xrbn.rbody^2 + {$last}.onoise_r.xmix.xrbn.rhead^2
  let rf_side = rf_side + {$last}.onoise_r.xmix_q.xrbp.rbody^2 + {$last}.onoise_r.xmix_q.xrbp.rhead^2
  let rf_side = rf_side + {$last}.onoise_r.xmix_q.xrbn.rbody^2 + {$last}.onoise_r.xmix_q.xrbn.rhead^2
  let rf_noise[k] = rf_side
  let i = 0
  foreach name $mixer_flicker
    let mixer_noise[k * nmixer + i] = {$last}.$name
    let i = i + 1
  end
  let i = 0
  foreach name $pma_flicker
    let pma_noise[k * npma + i] = {$last}.$name
    let i = i + 1
  end
  destroy all

  let k = k + 1
end

* reduce the phases, with both sidebands of the source at 290 K as reference
let rf_noise_factor = f_rf
let source_ohm = rsource
.include measure/frozen_phase_noise.inc
let nf_rf_db = 10 * log10(f_rf)
let conv_gain_db = db(c1_mag / pins)
let quad_min_ma = quad_min
let vb_lo_v = vb_lo
let noise_source_nv = sqrt(source_out) * 1e9
let noise_rf_nv = sqrt(rf_out) * 1e9
let noise_white_nv = sqrt(white) * 1e9
let noise_flicker_nv = sqrt(flicker) * 1e9
let noise_flicker_mixer_nv = sqrt(mixer_flicker) * 1e9
let noise_flicker_pma_nv = sqrt(pma_flicker) * 1e9
let noise_flicker_power_average_nv = sqrt(mixer_flicker_average) * 1e9

echo "chain_nf: estimates from .noise at frozen LO phases on the schematic mixer"
print nf_dsb_db nf_white_db nf_flicker_db nf_rf_db conv_gain_db best_code quad_min_ma vb_lo_v lo_coupling
print noise_source_nv noise_rf_nv noise_white_nv noise_flicker_nv noise_flicker_mixer_nv noise_flicker_pma_nv noise_flicker_power_average_nv
.endc

.end
