v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded Gilbert mixer, PMOS quad} -400 -560 0 0 0.4 0.4 {}
T {RF input coupling} -150 -520 0 0 0.3 0.3 {}
T {CIN: MIM, ~8x the Gm gate capacitance} -150 -350 0 0 0.2 0.2 {}
T {RB: 20 kohm gate return, 2 % of the tank loss} -150 -330 0 0 0.2 0.2 {}
T {Gate bias replica} 400 -520 0 0 0.3 0.3 {}
T {MBR: 40 uA, copy of the vbp_mix diode} 480 -470 0 0 0.2 0.2 {}
T {MGR: M1 at 1/37.5, same current density} 480 -390 0 0 0.2 0.2 {}
T {RSH: 6.2 kohm, lifts the tail node ~0.25 V} 580 -300 0 0 0.2 0.2 {}
T {CGM: 0.8 pF bias filter} 690 -380 0 0 0.2 0.2 {}
T {Gm pair and tail} -150 -200 0 0 0.3 0.3 {}
T {M1P/M1N: 1.5 mA each, 100 um for about 19 mS at the tt operating point} -100 -160 0 0 0.2 0.2 {}
T {MTP/MTN: 1.5 mA each, 37.5x the vb_gm diode, one tail a side so that RDEG carries no DC} 10 50 0 0 0.2 0.2 {}
T {RDEG: 50 ohm across the sources, gm*R near 0.5 a side, trades 3 dB of gain for about 4 dB of mixer IIP3} 10 70 0 0 0.2 0.2 {}
T {Folding sources} 400 -200 0 0 0.3 0.3 {}
T {MFP/MFN: 2.45 mA, 61x the vbp_mix diode} 400 -40 0 0 0.2 0.2 {}
T {Switching quad} -150 120 0 0 0.3 0.3 {}
T {MQ1-MQ4: about 1 mA when on, L 0.35 is the lvt minimum} -120 280 0 0 0.2 0.2 {}
T {LO coupling} -150 340 0 0 0.3 0.3 {}
T {CLP/CLN: 1.6 pF, about 7x the two quad gates on each LO side, so 90 % of the LO reaches them} -120 500 0 0 0.2 0.2 {}
T {RLP/RLN: 20 kohm LO bias return, vb_lo near vdd/3} -120 520 0 0 0.2 0.2 {}
T {Load and LO filter} 600 120 0 0 0.3 0.3 {}
T {RLDP/RLDN: 290 ohm, sets m_p/m_n near 0.3 V with the quad current and the PMA's feedback current} 620 280 0 0 0.2 0.2 {}
T {CFP/CFN: 1.6 pF, a pole near 340 MHz with the load, which shunts the 2x LO products and passes the IF} 620 300 0 0 0.2 0.2 {}
T {Wire loads, estimated} 600 340 0 0 0.3 0.3 {}
T {wire loads} 620 500 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -480 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -460 0 0 {name=p3 lab=lo_p}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=lo_n}
C {devices/opin.sym} -400 -420 0 0 {name=p5 lab=m_p}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=m_n}
C {devices/ipin.sym} -250 -400 0 0 {name=p13 lab=shunt}
C {devices/ipin.sym} -400 -380 0 0 {name=p7 lab=vb_gm}
C {devices/ipin.sym} -400 -360 0 0 {name=p8 lab=vbp_mix}
C {devices/ipin.sym} -400 -340 0 0 {name=p9 lab=vb_lo_p}
C {devices/ipin.sym} -400 -320 0 0 {name=p10 lab=vb_lo_n}
C {devices/ipin.sym} -250 -320 0 0 {name=p14 lab=gm_clear}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -420 0 0 {name=CINP W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -450 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} -150 -390 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/res_high_po.sym} -70 -420 0 0 {name=RBP W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -70 -450 0 0 {name=l3 lab=gp}
C {devices/lab_pin.sym} -70 -390 0 0 {name=l4 lab=vgm}
C {devices/lab_pin.sym} -90 -420 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -420 0 0 {name=CINN W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 50 -450 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} 50 -390 0 0 {name=l7 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 130 -420 0 0 {name=RBN W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 130 -450 0 0 {name=l8 lab=gn}
C {devices/lab_pin.sym} 130 -390 0 0 {name=l9 lab=vgm}
C {devices/lab_pin.sym} 110 -420 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -440 0 0 {name=MBR W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l12 lab=vgm}
C {devices/lab_pin.sym} 400 -440 0 0 {name=l13 lab=vbp_mix}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -360 0 0 {name=MGR W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 440 -390 0 0 {name=l15 lab=vgm}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l16 lab=vrs}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l17 lab=vgm}
C {devices/lab_pin.sym} 440 -360 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -300 0 0 {name=RSH W=1 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l19 lab=vrs}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -380 0 0 {name=CGM W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -410 0 0 {name=l22 lab=vgm}
C {devices/lab_pin.sym} 660 -350 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 0 {name=M1P W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l24 lab=xp}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l25 lab=tail_p}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l26 lab=gp}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -100 0 0 {name=M1N W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l28 lab=xn}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l29 lab=tail_n}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l30 lab=gn}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 20 0 0 {name=MTP W=150 L=0.5 nf=15 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l32 lab=tail_p}
C {devices/lab_pin.sym} 0 50 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -40 20 0 0 {name=l34 lab=vb_gm}
C {devices/lab_pin.sym} 0 20 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -100 0 0 {name=MFP W=490 L=0.5 nf=49 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l37 lab=xp}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l38 lab=vbp_mix}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -100 0 0 {name=MFN W=490 L=0.5 nf=49 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l41 lab=xn}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l42 lab=vbp_mix}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 220 0 0 {name=MQ1 W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -100 190 0 0 {name=l44 lab=xp}
C {devices/lab_pin.sym} -100 250 0 0 {name=l45 lab=m_p}
C {devices/lab_pin.sym} -140 220 0 0 {name=l46 lab=glp}
C {devices/lab_pin.sym} -100 220 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 220 0 0 {name=MQ2 W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 80 190 0 0 {name=l48 lab=xp}
C {devices/lab_pin.sym} 80 250 0 0 {name=l49 lab=m_n}
C {devices/lab_pin.sym} 40 220 0 0 {name=l50 lab=gln}
C {devices/lab_pin.sym} 80 220 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 220 0 0 {name=MQ3 W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=l52 lab=xn}
C {devices/lab_pin.sym} 260 250 0 0 {name=l53 lab=m_p}
C {devices/lab_pin.sym} 220 220 0 0 {name=l54 lab=gln}
C {devices/lab_pin.sym} 260 220 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=MQ4 W=40 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l56 lab=xn}
C {devices/lab_pin.sym} 440 250 0 0 {name=l57 lab=m_n}
C {devices/lab_pin.sym} 400 220 0 0 {name=l58 lab=glp}
C {devices/lab_pin.sym} 440 220 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 440 0 0 {name=CLP W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -120 410 0 0 {name=l60 lab=lo_p}
C {devices/lab_pin.sym} -120 470 0 0 {name=l61 lab=glp}
C {sky130_fd_pr/res_high_po.sym} -40 440 0 0 {name=RLP W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -40 410 0 0 {name=l62 lab=glp}
C {devices/lab_pin.sym} -40 470 0 0 {name=l63 lab=vb_lo_p}
C {devices/lab_pin.sym} -60 440 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 440 0 0 {name=CLN W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 120 410 0 0 {name=l65 lab=lo_n}
C {devices/lab_pin.sym} 120 470 0 0 {name=l66 lab=gln}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=RLN W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l67 lab=gln}
C {devices/lab_pin.sym} 200 470 0 0 {name=l68 lab=vb_lo_n}
C {devices/lab_pin.sym} 180 440 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 220 0 0 {name=RLDP W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 190 0 0 {name=l70 lab=m_p}
C {devices/lab_pin.sym} 620 250 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 600 220 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 220 0 0 {name=RLDN W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 190 0 0 {name=l73 lab=m_n}
C {devices/lab_pin.sym} 760 250 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 740 220 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 220 0 0 {name=CFP W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 880 190 0 0 {name=l76 lab=m_p}
C {devices/lab_pin.sym} 880 250 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 220 0 0 {name=CFN W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l78 lab=m_n}
C {devices/lab_pin.sym} 980 250 0 0 {name=l79 lab=vss}
C {devices/capa.sym} 620 440 0 0 {name=CWXP value=20f m=1}
C {devices/lab_pin.sym} 620 410 0 0 {name=l80 lab=xp}
C {devices/lab_pin.sym} 620 470 0 0 {name=l81 lab=vss}
C {devices/capa.sym} 700 440 0 0 {name=CWXN value=20f m=1}
C {devices/lab_pin.sym} 700 410 0 0 {name=l82 lab=xn}
C {devices/lab_pin.sym} 700 470 0 0 {name=l83 lab=vss}
C {devices/capa.sym} 780 440 0 0 {name=CWGLP value=20f m=1}
C {devices/lab_pin.sym} 780 410 0 0 {name=l84 lab=glp}
C {devices/lab_pin.sym} 780 470 0 0 {name=l85 lab=vss}
C {devices/capa.sym} 860 440 0 0 {name=CWGLN value=20f m=1}
C {devices/lab_pin.sym} 860 410 0 0 {name=l86 lab=gln}
C {devices/lab_pin.sym} 860 470 0 0 {name=l87 lab=vss}
C {devices/capa.sym} 940 440 0 0 {name=CWGP value=10f m=1}
C {devices/lab_pin.sym} 940 410 0 0 {name=l88 lab=gp}
C {devices/lab_pin.sym} 940 470 0 0 {name=l89 lab=vss}
C {devices/capa.sym} 1020 440 0 0 {name=CWGN value=10f m=1}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l90 lab=gn}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -620 20 0 0 {name=MTN W=150 L=0.5 nf=15 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -600 -10 0 0 {name=l92 lab=tail_n}
C {devices/lab_pin.sym} -600 50 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} -640 20 0 0 {name=l94 lab=vb_gm}
C {devices/lab_pin.sym} -600 20 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} -480 20 0 0 {name=RDEG W=4 L=4.08 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -480 -10 0 0 {name=l96 lab=tail_p}
C {devices/lab_pin.sym} -480 50 0 0 {name=l97 lab=tail_n}
T {Output shunt} 1100 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 220 0 0 {name=RSP1 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l200 lab=m_p}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l201 lab=sh_p}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 220 0 0 {name=RSP2 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l203 lab=m_p}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l204 lab=sh_p}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=RSP3 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l206 lab=m_p}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l207 lab=sh_p}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 220 0 0 {name=RSP4 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 190 0 0 {name=l209 lab=m_p}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l210 lab=sh_p}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1460 220 0 0 {name=RSN1 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l212 lab=m_n}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l213 lab=sh_n}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 220 0 0 {name=RSN2 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 190 0 0 {name=l215 lab=m_n}
C {devices/lab_pin.sym} 1540 250 0 0 {name=l216 lab=sh_n}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 220 0 0 {name=RSN3 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l218 lab=m_n}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l219 lab=sh_n}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 220 0 0 {name=RSN4 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l221 lab=m_n}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l222 lab=sh_n}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 220 0 0 {name=MSW W=160 L=0.15 nf=16 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 190 0 0 {name=l224 lab=sh_p}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l225 lab=sh_n}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l226 lab=shunt}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l227 lab=vss}
T {RSP1-RSP4, RSN1-RSN4: four copies of the 290 ohm load a side, so the shunt tracks R_L over the res corners and cuts the output resistance to a quarter, 12 dB} 1120 300 0 0 0.2 0.2 {}
T {MSW: 160 um, 2 to 10 ohm on over the corners, under a tenth of the shunt; both ends sit at the output common mode, so the shunt carries no DC} 1120 320 0 0 0.2 0.2 {}
T {Gm bias clear} 1100 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 420 0 0 {name=MCLR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1880 390 0 0 {name=l228 lab=vgm}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1840 420 0 0 {name=l230 lab=gm_clear}
C {devices/lab_pin.sym} 1880 420 0 0 {name=l231 lab=vss}
T {MCLR: minimum width, discharges vgm in a few ns when a path is switched off. Without it vgm sank through MGR alone over microseconds, and the Gm gates' loading of the tank drifted with it. Held off (gm_clear at vss) in a path that is always on} 1120 480 0 0 0.2 0.2 {}
