bentune stability: PMA differential and common-mode loop gain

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

* gain mode high, from logic levels through 100 ohm
vlow low_src 0 0
rlow low_src low 100
vshunt shunt_src 0 0
rshunt shunt_src shunt 100

* LO source at rest
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vdd vss mixer

* PMA into the next filter
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma vdd vss pma
cif_p if_p 0 1p
cif_n if_n 0 1p

* Each loop is broken in series with a kit resistor inside the PMA. The
* control block opens that resistor and this copy, of the same size, carries
* its current, so the operating point is unchanged. Resize the copies with
* R2 and RS4 in the schematic.
xr2p_copy xpma.sum_p fb_p vss sky130_fd_pr__res_high_po w=1.41 l=24.6 mult=1
xr2n_copy xpma.sum_n fb_n vss sky130_fd_pr__res_high_po w=1.41 l=24.6 mult=1
xrs4p_copy cms_drive xpma.sp3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 mult=1
xrs4n_copy cms_drive xpma.sn3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 mult=1

* differential break, driven in antiphase
vbreak_p fb_p if_p dc 0 ac 1
vbreak_n fb_n if_n dc 0 ac 1 180
ibreak_p 0 fb_p dc 0 ac 0
ibreak_n 0 fb_n dc 0 ac 0 180

* common-mode break at the error amplifier gate
vbreak_cm xpma.cms cms_drive dc 0 ac 0
ibreak_cm 0 xpma.cms dc 0 ac 0

* differential current into the mixer load, for the IF transimpedance
imix_p 0 m_p dc 0 ac 0
imix_n 0 m_n dc 0 ac 0 180

.control
save if_p if_n fb_p fb_n cms_drive xpma.cms xpma.sum_p xpma.sum_n vcm xpma.etail
save vbreak_p#branch vbreak_n#branch vbreak_cm#branch
save @m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vds] @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vdsat]

* open the loops inside the PMA
alter @r.xpma.xr2p.rbody[resistance] = 1e9
alter @r.xpma.xr2n.rbody[resistance] = 1e9
alter @r.xpma.xrs4p.rbody[resistance] = 1e9
alter @r.xpma.xrs4n.rbody[resistance] = 1e9

* report headroom and static common mode
op
let pma_tail_vds_margin_v = abs(@m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xpma.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb_tail_vds_margin_v = @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vds] - @m.xpma.xmet.msky130_fd_pr__nfet_01v8[vdsat]
let cmfb_tail_v = v(xpma.etail)
let out_cm_v = (v(if_p) + v(if_n)) / 2
let cm_error_v = out_cm_v - v(vcm)
print pma_tail_vds_margin_v cmfb_tail_vds_margin_v cmfb_tail_v out_cm_v cm_error_v

* inject voltage, then current, at each break in turn
echo "sweeping the differential loop"
ac dec 20 1k 10g
alter vbreak_p acmag = 0
alter vbreak_n acmag = 0
alter ibreak_p acmag = 1
alter ibreak_n acmag = 1
ac dec 20 1k 10g
alter ibreak_p acmag = 0
alter ibreak_n acmag = 0
echo "sweeping the common-mode loop"
alter vbreak_cm acmag = 1
ac dec 20 1k 10g
alter vbreak_cm acmag = 0
alter ibreak_cm acmag = 1
ac dec 20 1k 10g
alter ibreak_cm acmag = 0

* combine the two injections at the differential break
let break_forward = ac1.v(fb_p) - ac1.v(fb_n)
let break_return = ac1.v(if_p) - ac1.v(if_n)
let break_current = ac2.vbreak_p#branch - ac2.vbreak_n#branch
let break_injection = 2
.include measure/loop_break.inc
let loop_diff = loop
let beta = (ac1.v(xpma.sum_p) - ac1.v(xpma.sum_n)) / (ac1.v(fb_p) - ac1.v(fb_n))

* combine the two injections at the common-mode break
let break_forward = ac3.v(xpma.cms)
let break_return = ac3.v(cms_drive)
let break_current = ac4.vbreak_cm#branch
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
print diff_loop_gain_db cm_loop_gain_db ugf_diff_hz ugf_cm_hz gbw_hz
print pm_diff_deg pm_cm_deg

* close the loops and drive the mixer load at 10 MHz
alter imix_p acmag = 1
alter imix_n acmag = 1
ac lin 1 10meg 10meg
let if_transimpedance_ohm = mag(v(if_p) - v(if_n)) / 2
print if_transimpedance_ohm
.endc

.end
