* Differential LNA with tuned tank

.include ind_q8.spice

* Input network of the LNA, also driven alone by the core's own bench
.subckt lna_input rf_p rf_n gp gn sp sn vb_lna vss lg=9n ls=0.8n

* input DC blocks, 4 pF, absorbed into the input resonance
xcb_p rf_p ip sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=1 m=1
xcb_n rf_n in sky130_fd_pr__cap_mim_m3_1 w=55 l=55 mf=1 m=1

* gate inductors, sized with the DC blocks for resonance with Ct at 2350 MHz
xlg_p ip gp ind_q8 l={lg}
xlg_n in gn ind_q8 l={lg}

* gate bias, 19 kohm a side keeps its noise well below the source's
xrb_p gp vb_lna vss sky130_fd_pr__res_high_po w=0.35 l=20 mult=1 m=1
xrb_n gn vb_lna vss sky130_fd_pr__res_high_po w=0.35 l=20 mult=1 m=1

* source degeneration, wT*Ls sets the 50 ohm real part
xls_p sp vss ind_q8 l={ls}
xls_n sn vss ind_q8 l={ls}

* gate bias decoupling, 2 pF
xcd_lna vb_lna vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 m=1

.ends lna_input

.subckt lna rf_p rf_n dp dn b0 b1 b2 low vb_lna vcas vdd vss

xinput rf_p rf_n gp gn sp sn vb_lna vss lna_input

* tank inductors to the supply
xld_p vdd dp ind_q8 l=4n
xld_n vdd dn ind_q8 l=4n

* cascode gate decoupling, 2 pF
xcd_cas vcas vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 m=1

xcore gp gn sp sn dp dn vcas gate_b gate_c vdd vss lna_core
xsteer low gate_b gate_c vcas vdd vss lna_steer
xtune dp dn b0 b1 b2 vdd vss tune_array

* wire loads outside the drawn core and array, estimated
* tank runs from core and array to Ld, the mixer and the detector
cwd_p dp vss 10f
cwd_n dn vss 10f
* gate runs to Lg and the bias resistor
cwg_p gp vss 10f
cwg_n gn vss 10f
* source runs to Ls
cws_p sp vss 5f
cws_n sn vss 5f
* cascode gate lines from the switches, placed beside the core
cwl_b gate_b vss 5f
cwl_c gate_c vss 5f

.ends lna
