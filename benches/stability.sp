bentune stability: PMA differential and common-mode loop gain in each gain mode

.include ../spice/lna.spice

* supply and bias current
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 20u
rref ibias 0 1meg

* test mode holds the quad in one switching state
vtest test_en 0 {vdd}
xbias ibias test_en vb_lna vcas vb_gm vbp_mix vb_lo_p vb_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias

* RF source at rest, tank code 4
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
xlna rf_p rf_n dp dn code0 code1 code2 low vb_lna vcas vdd vss lna

* gain mode from logic levels through 100 ohm, high until the sweeps set it
vlow low_src 0 0
rlow low_src low 100
vshunt shunt_src 0 0
rshunt shunt_src shunt 100

* LO source at rest
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vss vdd vss mixer

* PMA into the next filter
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma cmfb vdd vss pma
cif_p if_p 0 1p
cif_n if_n 0 1p

* Each loop is broken inside the PMA by a zero-volt source in series with R2
* or RS4. The sweeps alter those sources for the voltage injection, and these
* sources inject the current at the loop-input side of each break.
ibreak_p 0 xpma.fb_p dc 0 ac 0
ibreak_n 0 xpma.fb_n dc 0 ac 0 180
ibreak_cm 0 xpma.cms dc 0 ac 0

* differential current into the mixer load, for the IF transimpedance
imix_p 0 m_p dc 0 ac 0
imix_n 0 m_n dc 0 ac 0 180

.control
save vdd if_p if_n vcm xpma.fb_p xpma.fb_n xpma.sum_p xpma.sum_n xpma.cms xpma.cm_sense xpma.etail
save v.xpma.vbreak_p#branch v.xpma.vbreak_n#branch v.xpma.vbreak_cm#branch
save @m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vds] @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vdsat]

* report headroom and static common mode in high mode
op
let pma_tail_vds_margin_v = abs(@m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb_tail_vds_margin_v = @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vds] - @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vdsat]
let cmfb_tail_v = v(xpma.etail)
let out_cm_v = (v(if_p) + v(if_n)) / 2
let cm_error_v = out_cm_v - v(vcm)
print pma_tail_vds_margin_v cmfb_tail_vds_margin_v cmfb_tail_v out_cm_v cm_error_v
let supply = v(vdd)
set supply = "$&supply"

* drive the n side of the differential break in antiphase
alter @v.xpma.vbreak_n[acphase] = 180

foreach mode high mid low
  * close the shunt in mid and low modes, and steer the LNA in low mode
  strcmp not_high $mode high
  strcmp not_low $mode low
  let shunt_level = $supply*($not_high ne 0)
  let low_level = $supply*($not_low eq 0)
  alter vshunt dc = shunt_level
  alter vlow dc = low_level
  set suffix = _$mode
  if $not_high = 0
    set suffix = ""
  end

  * inject voltage, then current, at each break in turn
  echo "sweeping the differential loop in $mode mode"
  alter @v.xpma.vbreak_p[acmag] = 1
  alter @v.xpma.vbreak_n[acmag] = 1
  ac dec 20 1k 10g
  set diff_voltage = $curplot
  alter @v.xpma.vbreak_p[acmag] = 0
  alter @v.xpma.vbreak_n[acmag] = 0
  alter ibreak_p acmag = 1
  alter ibreak_n acmag = 1
  ac dec 20 1k 10g
  set diff_current = $curplot
  alter ibreak_p acmag = 0
  alter ibreak_n acmag = 0
  echo "sweeping the common-mode loop in $mode mode"
  alter @v.xpma.vbreak_cm[acmag] = 1
  ac dec 20 1k 10g
  set cm_voltage = $curplot
  alter @v.xpma.vbreak_cm[acmag] = 0
  alter ibreak_cm acmag = 1
  ac dec 20 1k 10g
  alter ibreak_cm acmag = 0

  * combine the two injections at the differential break
  let break_forward = {$diff_voltage}.v(xpma.fb_p) - {$diff_voltage}.v(xpma.fb_n)
  let break_return = {$diff_voltage}.v(if_p) - {$diff_voltage}.v(if_n)
  let break_current = {$diff_current}.v.xpma.vbreak_p#branch - {$diff_current}.v.xpma.vbreak_n#branch
  let break_injection = 2
  .include measure/loop_break.inc
  let loop_diff = loop
  let beta = ({$diff_voltage}.v(xpma.sum_p) - {$diff_voltage}.v(xpma.sum_n)) / break_forward

  * combine the two injections at the common-mode break
  let break_forward = {$cm_voltage}.v(xpma.cms)
  let break_return = {$cm_voltage}.v(xpma.cm_sense)
  let break_current = v.xpma.vbreak_cm#branch
  let break_injection = 1
  .include measure/loop_break.inc
  let loop_cm = loop

  * find the crossings
  let loop = loop_diff / beta
  .include measure/phase_margin.inc
  let gbw_hz = ugf_hz
  let loop = loop_cm
  .include measure/phase_margin.inc
  let ugf_cm_hz = ugf_hz
  let pm_cm_deg = pm_deg
  let cm_loop_gain_db = loop_dc_db
  let loop = loop_diff
  .include measure/phase_margin.inc
  let ugf_diff_hz = ugf_hz
  let pm_diff_deg = pm_deg
  let diff_loop_gain_db = loop_dc_db
  echo "diff_loop_gain{$suffix}_db = $&diff_loop_gain_db"
  echo "cm_loop_gain{$suffix}_db = $&cm_loop_gain_db"
  echo "ugf_diff{$suffix}_hz = $&ugf_diff_hz"
  echo "ugf_cm{$suffix}_hz = $&ugf_cm_hz"
  echo "gbw{$suffix}_hz = $&gbw_hz"
  echo "pm_diff{$suffix}_deg = $&pm_diff_deg"
  echo "pm_cm{$suffix}_deg = $&pm_cm_deg"
  set pm_diff_$mode = "$&pm_diff_deg"
  set pm_cm_$mode = "$&pm_cm_deg"
end

* least margin of the mid and low modes
let mode_margins = vector(4)
let mode_margins[0] = $pm_diff_mid
let mode_margins[1] = $pm_cm_mid
let mode_margins[2] = $pm_diff_low
let mode_margins[3] = $pm_cm_low
let pm_modes_deg = vecmin(mode_margins)
print pm_modes_deg

* back in high mode, close the loops and drive the mixer load at 10 MHz
alter vshunt dc = 0
alter vlow dc = 0
alter imix_p acmag = 1
alter imix_n acmag = 1
ac lin 1 10meg 10meg
let if_transimpedance_ohm = mag(v(if_p) - v(if_n)) / 2
print if_transimpedance_ohm
.endc

.end
