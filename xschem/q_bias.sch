v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q path bias switch} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=q_en}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=test_en}
C {devices/ipin.sym} -400 -600 0 0 {name=p3 lab=vb_gm}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=vbp_mix}
C {devices/ipin.sym} -400 -560 0 0 {name=p5 lab=vbn_pma}
C {devices/ipin.sym} -400 -540 0 0 {name=p6 lab=vbp_pma}
C {devices/opin.sym} -400 -520 0 0 {name=p7 lab=vb_gm_q}
C {devices/opin.sym} -400 -500 0 0 {name=p8 lab=vbp_mix_q}
C {devices/opin.sym} -400 -480 0 0 {name=p9 lab=vbn_pma_q}
C {devices/opin.sym} -400 -460 0 0 {name=p10 lab=vbp_pma_q}
C {devices/opin.sym} -400 -440 0 0 {name=p11 lab=vb_lo_q_p}
C {devices/opin.sym} -400 -420 0 0 {name=p12 lab=vb_lo_q_n}
C {devices/opin.sym} -400 -400 0 0 {name=p13 lab=cmfb_q}
C {devices/iopin.sym} -400 -380 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p15 lab=vss}
T {Enables} 0 -950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l1 lab=q_enb}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l3 lab=q_en}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l4 lab=vdd}
T {minimum inverter, its load is two rail switches} -20 -800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -850 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 180 -880 0 0 {name=l5 lab=q_enb}
C {devices/lab_pin.sym} 180 -820 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 140 -850 0 0 {name=l7 lab=q_en}
C {devices/lab_pin.sym} 180 -850 0 0 {name=l8 lab=vss}
T {minimum} 140 -800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -850 0 0 {name=MTEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 -820 0 0 {name=l9 lab=test_enb}
C {devices/lab_pin.sym} 340 -880 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 300 -850 0 0 {name=l11 lab=test_en}
C {devices/lab_pin.sym} 340 -850 0 0 {name=l12 lab=vdd}
T {minimum inverter for the hold} 300 -800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -850 0 0 {name=MTEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l13 lab=test_enb}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 460 -850 0 0 {name=l15 lab=test_en}
C {devices/lab_pin.sym} 500 -850 0 0 {name=l16 lab=vss}
T {minimum} 460 -800 0 0 0.15 0.15 {}
T {Start-up timer: kick is high for 43 to 87 ns after q_en rises, then settled goes high} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RKICK W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l17 lab=q_en}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l18 lab=q_en_delay}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l19 lab=vss}
T {78 kohm} -20 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -600 0 0 {name=CKICK W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -630 0 0 {name=l20 lab=q_en_delay}
C {devices/lab_pin.sym} 160 -570 0 0 {name=l21 lab=vss}
T {1 pF, with RKICK sets the kick} 140 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 0 {name=MKIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l22 lab=settled_b}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 300 -600 0 0 {name=l24 lab=q_en_delay}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l25 lab=vdd}
T {minimum, limits the crowbar current on the slow edge} 300 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -600 0 0 {name=MKIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l26 lab=settled_b}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l28 lab=q_en_delay}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l29 lab=vss}
T {minimum} 460 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 660 -570 0 0 {name=l30 lab=settled}
C {devices/lab_pin.sym} 660 -630 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l32 lab=settled_b}
C {devices/lab_pin.sym} 660 -600 0 0 {name=l33 lab=vdd}
T {minimum, the tap gates turn on in a few ns} 620 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MSN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l34 lab=settled}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l36 lab=settled_b}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l37 lab=vss}
T {minimum} 780 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -600 0 0 {name=MNAP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 980 -570 0 0 {name=l38 lab=kick_b}
C {devices/lab_pin.sym} 980 -630 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l40 lab=q_en}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l41 lab=vdd}
T {NAND, minimum} 940 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 0 {name=MNAP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -570 0 0 {name=l42 lab=kick_b}
C {devices/lab_pin.sym} 1140 -630 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l44 lab=settled_b}
C {devices/lab_pin.sym} 1140 -600 0 0 {name=l45 lab=vdd}
T {minimum} 1100 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -600 0 0 {name=MNAN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l46 lab=kick_b}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l47 lab=nand_mid}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l48 lab=q_en}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l49 lab=vss}
T {two in series at W 1} 1260 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -600 0 0 {name=MNAN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -630 0 0 {name=l50 lab=nand_mid}
C {devices/lab_pin.sym} 1460 -570 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l52 lab=settled_b}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l53 lab=vss}
T {W 1} 1420 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MKBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l56 lab=kick_b}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l57 lab=vdd}
T {W 2, drives about 40 fF of switch gates} 1580 -550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -600 0 0 {name=MKBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -630 0 0 {name=l58 lab=kick}
C {devices/lab_pin.sym} 1780 -570 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1740 -600 0 0 {name=l60 lab=kick_b}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l61 lab=vss}
T {W 1} 1740 -550 0 0 0.15 0.15 {}
T {Taps of the shared lines: series resistor, lvt transmission gate on settled, rail switch on q_en} 0 -420 0 0 0.3 0.3 {}
T {The taps carry no DC, so each Q gate sits at its line. At ss_cold the lines sit at 0.75 to 0.85 V on 1.62 V, where only lvt devices conduct.} 0 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RGM W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l62 lab=vb_gm}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l63 lab=vb_gm_series}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l64 lab=vss}
T {19 kohm, 25 ns with the 1.3 pF of Q tail gates} -20 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -250 0 0 {name=MNGM W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l65 lab=vb_gm_series}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l66 lab=vb_gm_q}
C {devices/lab_pin.sym} 140 -250 0 0 {name=l67 lab=settled}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l68 lab=vss}
T {W 10, well under R at ss_cold} 140 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -250 0 0 {name=MPGM W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l69 lab=vb_gm_series}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l70 lab=vb_gm_q}
C {devices/lab_pin.sym} 300 -250 0 0 {name=l71 lab=settled_b}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l72 lab=vdd}
T {W 10, L 0.35 is the lvt minimum} 300 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -250 0 0 {name=MOGM W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l73 lab=vb_gm_q}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l75 lab=q_enb}
C {devices/lab_pin.sym} 500 -250 0 0 {name=l76 lab=vss}
T {minimum, off level vss} 460 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 -250 0 0 {name=RMIX W=0.35 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l77 lab=vbp_mix}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l78 lab=vbp_mix_series}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l79 lab=vss}
T {6.8 kohm, 29 ns with the 4.2 pF of Q folding gates} 780 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -250 0 0 {name=MNMIX W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l80 lab=vbp_mix_series}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l81 lab=vbp_mix_q}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l82 lab=settled}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l83 lab=vss}
T {W 10, well under R at ss_cold} 940 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -250 0 0 {name=MPMIX W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l84 lab=vbp_mix_series}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l85 lab=vbp_mix_q}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l86 lab=settled_b}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l87 lab=vdd}
T {W 10, L 0.35 is the lvt minimum} 1100 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -250 0 0 {name=MOMIX W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l88 lab=vbp_mix_q}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l90 lab=q_en}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l91 lab=vdd}
T {minimum, off level vdd} 1260 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -250 0 0 {name=RNPMA W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -280 0 0 {name=l92 lab=vbn_pma}
C {devices/lab_pin.sym} 1600 -220 0 0 {name=l93 lab=vbn_pma_series}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l94 lab=vss}
T {100 kohm, 36 ns with CNPMA, so the boost tapers off} 1580 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 -250 0 0 {name=MNNPMA W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l95 lab=vbn_pma_series}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l96 lab=vbn_pma_q}
C {devices/lab_pin.sym} 1740 -250 0 0 {name=l97 lab=settled}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l98 lab=vss}
T {W 10, well under R at ss_cold} 1740 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -250 0 0 {name=MPNPMA W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -220 0 0 {name=l99 lab=vbn_pma_series}
C {devices/lab_pin.sym} 1940 -280 0 0 {name=l100 lab=vbn_pma_q}
C {devices/lab_pin.sym} 1900 -250 0 0 {name=l101 lab=settled_b}
C {devices/lab_pin.sym} 1940 -250 0 0 {name=l102 lab=vdd}
T {W 10, L 0.35 is the lvt minimum} 1900 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -250 0 0 {name=MONPMA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=l103 lab=vbn_pma_q}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l105 lab=q_enb}
C {devices/lab_pin.sym} 2100 -250 0 0 {name=l106 lab=vss}
T {minimum, off level vss} 2060 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 -250 0 0 {name=RPPMA W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -280 0 0 {name=l107 lab=vbp_pma}
C {devices/lab_pin.sym} 2400 -220 0 0 {name=l108 lab=vbp_pma_series}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l109 lab=vss}
T {28 kohm, 10 ns with the Q PMA tail gate} 2380 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -250 0 0 {name=MNPPMA W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -280 0 0 {name=l110 lab=vbp_pma_series}
C {devices/lab_pin.sym} 2580 -220 0 0 {name=l111 lab=vbp_pma_q}
C {devices/lab_pin.sym} 2540 -250 0 0 {name=l112 lab=settled}
C {devices/lab_pin.sym} 2580 -250 0 0 {name=l113 lab=vss}
T {W 10, well under R at ss_cold} 2540 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -250 0 0 {name=MPPPMA W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -220 0 0 {name=l114 lab=vbp_pma_series}
C {devices/lab_pin.sym} 2740 -280 0 0 {name=l115 lab=vbp_pma_q}
C {devices/lab_pin.sym} 2700 -250 0 0 {name=l116 lab=settled_b}
C {devices/lab_pin.sym} 2740 -250 0 0 {name=l117 lab=vdd}
T {W 10, L 0.35 is the lvt minimum} 2700 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -250 0 0 {name=MOPPMA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -220 0 0 {name=l118 lab=vbp_pma_q}
C {devices/lab_pin.sym} 2900 -280 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2860 -250 0 0 {name=l120 lab=q_en}
C {devices/lab_pin.sym} 2900 -250 0 0 {name=l121 lab=vdd}
T {minimum, off level vdd} 2860 -200 0 0 0.15 0.15 {}
T {Precharge during kick: the taps are charged from replicas of the bias diodes, so the shared lines give only the last few mV} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=MPR W=32 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 0 {name=l122 lab=rep_p}
C {devices/lab_pin.sym} 20 20 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -20 50 0 0 {name=l124 lab=rep_p}
C {devices/lab_pin.sym} 20 50 0 0 {name=l125 lab=vdd}
T {four vbp_mix diodes, 4.2 pF in about 20 ns} -20 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 50 0 0 {name=MPRE W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 180 20 0 0 {name=l126 lab=rep_p}
C {devices/lab_pin.sym} 180 80 0 0 {name=l127 lab=rep_p_sink}
C {devices/lab_pin.sym} 140 50 0 0 {name=l128 lab=kick}
C {devices/lab_pin.sym} 180 50 0 0 {name=l129 lab=vss}
T {drain switch, so MPRS mirrors exactly} 140 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 50 0 0 {name=MPRS W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 20 0 0 {name=l130 lab=rep_p_sink}
C {devices/lab_pin.sym} 340 80 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 300 50 0 0 {name=l132 lab=vb_gm}
C {devices/lab_pin.sym} 340 50 0 0 {name=l133 lab=vss}
T {four vb_gm diodes, 160 uA} 300 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 50 0 0 {name=MCMIXN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 20 0 0 {name=l134 lab=rep_p}
C {devices/lab_pin.sym} 500 80 0 0 {name=l135 lab=vbp_mix_q}
C {devices/lab_pin.sym} 460 50 0 0 {name=l136 lab=kick}
C {devices/lab_pin.sym} 500 50 0 0 {name=l137 lab=vss}
T {W 10, as the tap gate} 460 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 50 0 0 {name=MCMIXP W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 660 80 0 0 {name=l138 lab=rep_p}
C {devices/lab_pin.sym} 660 20 0 0 {name=l139 lab=vbp_mix_q}
C {devices/lab_pin.sym} 620 50 0 0 {name=l140 lab=kick_b}
C {devices/lab_pin.sym} 660 50 0 0 {name=l141 lab=vdd}
T {W 10} 620 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 50 0 0 {name=MCPPMAN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 0 {name=l142 lab=rep_p}
C {devices/lab_pin.sym} 820 80 0 0 {name=l143 lab=vbp_pma_q}
C {devices/lab_pin.sym} 780 50 0 0 {name=l144 lab=kick}
C {devices/lab_pin.sym} 820 50 0 0 {name=l145 lab=vss}
T {W 2 for 0.35 pF} 780 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 50 0 0 {name=MCPPMAP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 980 80 0 0 {name=l146 lab=rep_p}
C {devices/lab_pin.sym} 980 20 0 0 {name=l147 lab=vbp_pma_q}
C {devices/lab_pin.sym} 940 50 0 0 {name=l148 lab=kick_b}
C {devices/lab_pin.sym} 980 50 0 0 {name=l149 lab=vdd}
T {W 2} 940 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MNRS W=32 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 0 {name=l150 lab=rep_n_src}
C {devices/lab_pin.sym} 20 220 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l152 lab=vbp_mix}
C {devices/lab_pin.sym} 20 250 0 0 {name=l153 lab=vdd}
T {four vbp_mix diodes, 160 uA} -20 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 250 0 0 {name=MNRE W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l154 lab=rep_n}
C {devices/lab_pin.sym} 180 220 0 0 {name=l155 lab=rep_n_src}
C {devices/lab_pin.sym} 140 250 0 0 {name=l156 lab=kick_b}
C {devices/lab_pin.sym} 180 250 0 0 {name=l157 lab=vdd}
T {W 8 lvt, keeps MNRS out of triode at ss_cold} 140 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 250 0 0 {name=MNR W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 220 0 0 {name=l158 lab=rep_n}
C {devices/lab_pin.sym} 340 280 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 300 250 0 0 {name=l160 lab=rep_n}
C {devices/lab_pin.sym} 340 250 0 0 {name=l161 lab=vss}
T {four vb_gm diodes} 300 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 250 0 0 {name=MCGMN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l162 lab=rep_n}
C {devices/lab_pin.sym} 500 280 0 0 {name=l163 lab=vb_gm_q}
C {devices/lab_pin.sym} 460 250 0 0 {name=l164 lab=kick}
C {devices/lab_pin.sym} 500 250 0 0 {name=l165 lab=vss}
T {W 4 for 1.3 pF} 460 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 250 0 0 {name=MCGMP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 660 280 0 0 {name=l166 lab=rep_n}
C {devices/lab_pin.sym} 660 220 0 0 {name=l167 lab=vb_gm_q}
C {devices/lab_pin.sym} 620 250 0 0 {name=l168 lab=kick_b}
C {devices/lab_pin.sym} 660 250 0 0 {name=l169 lab=vdd}
T {W 4} 620 300 0 0 0.15 0.15 {}
T {Q PMA common-mode boost and hold} 0 400 0 0 0.3 0.3 {}
T {During kick the Q PMA's CMFB tail runs at about ten times its current, so that the Q IF common mode slews up from vss within the kick.} 0 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 550 0 0 {name=MBS W=16 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 580 0 0 {name=l170 lab=boost_src}
C {devices/lab_pin.sym} 20 520 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} -20 550 0 0 {name=l172 lab=vbp_mix}
C {devices/lab_pin.sym} 20 550 0 0 {name=l173 lab=vdd}
T {two vbp_mix diodes, 80 uA} -20 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 550 0 0 {name=MBE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 180 580 0 0 {name=l174 lab=vbn_pma_q}
C {devices/lab_pin.sym} 180 520 0 0 {name=l175 lab=boost_src}
C {devices/lab_pin.sym} 140 550 0 0 {name=l176 lab=kick_b}
C {devices/lab_pin.sym} 180 550 0 0 {name=l177 lab=vdd}
T {W 2 switch} 140 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 550 0 0 {name=MBF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 520 0 0 {name=l178 lab=vbn_pma_q}
C {devices/lab_pin.sym} 340 580 0 0 {name=l179 lab=boost_drain}
C {devices/lab_pin.sym} 300 550 0 0 {name=l180 lab=kick}
C {devices/lab_pin.sym} 340 550 0 0 {name=l181 lab=vss}
T {drain switch, W 2} 300 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 550 0 0 {name=MBD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 520 0 0 {name=l182 lab=boost_drain}
C {devices/lab_pin.sym} 500 580 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 460 550 0 0 {name=l184 lab=vbn_pma_q}
C {devices/lab_pin.sym} 500 550 0 0 {name=l185 lab=vss}
T {W 1 L 0.5, the size of the PMA's CMFB tail} 460 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 550 0 0 {name=CNPMA W=13.4 L=13.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 640 520 0 0 {name=l186 lab=vbn_pma_q}
C {devices/lab_pin.sym} 640 580 0 0 {name=l187 lab=vss}
T {0.36 pF, boost tapers with RNPMA} 620 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=MCMFB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 580 0 0 {name=l188 lab=cmfb_q}
C {devices/lab_pin.sym} 820 520 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 780 550 0 0 {name=l190 lab=q_en}
C {devices/lab_pin.sym} 820 550 0 0 {name=l191 lab=vdd}
T {minimum: holds cmfb_q at vdd with q_en low, no current} 780 600 0 0 0.15 0.15 {}
T {LO gate bias of the Q quad: the dividers of bias with a footswitch each} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 0 0 {name=RLQP1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 820 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 0 880 0 0 {name=l193 lab=lo_top_q_p}
C {devices/lab_pin.sym} -20 850 0 0 {name=l194 lab=vss}
T {40 kohm unit as in bias} -20 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 850 0 0 {name=RLQP2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 820 0 0 {name=l195 lab=lo_top_q_p}
C {devices/lab_pin.sym} 160 880 0 0 {name=l196 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 140 850 0 0 {name=l197 lab=vss}
T {40 kohm} 140 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 850 0 0 {name=RLQP3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 820 0 0 {name=l198 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 320 880 0 0 {name=l199 lab=foot_p}
C {devices/lab_pin.sym} 300 850 0 0 {name=l200 lab=vss}
T {40 kohm} 300 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 850 0 0 {name=MFOOTP W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 820 0 0 {name=l201 lab=foot_p}
C {devices/lab_pin.sym} 500 880 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 460 850 0 0 {name=l203 lab=q_en}
C {devices/lab_pin.sym} 500 850 0 0 {name=l204 lab=vss}
T {about 100 ohm, vb_lo_q 1 mV above vb_lo} 460 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 850 0 0 {name=CLQP W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 640 820 0 0 {name=l205 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 640 880 0 0 {name=l206 lab=vss}
T {0.5 pF as in bias} 620 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1050 0 0 {name=RLQN1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1020 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l208 lab=lo_top_q_n}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l209 lab=vss}
T {40 kohm unit as in bias} -20 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 1050 0 0 {name=RLQN2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1020 0 0 {name=l210 lab=lo_top_q_n}
C {devices/lab_pin.sym} 160 1080 0 0 {name=l211 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 140 1050 0 0 {name=l212 lab=vss}
T {40 kohm} 140 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1050 0 0 {name=RLQN3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l213 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l214 lab=foot_n}
C {devices/lab_pin.sym} 300 1050 0 0 {name=l215 lab=vss}
T {40 kohm} 300 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1050 0 0 {name=MFOOTN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 1020 0 0 {name=l216 lab=foot_n}
C {devices/lab_pin.sym} 500 1080 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 460 1050 0 0 {name=l218 lab=q_en}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l219 lab=vss}
T {about 100 ohm, vb_lo_q 1 mV above vb_lo} 460 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1050 0 0 {name=CLQN W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1020 0 0 {name=l220 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l221 lab=vss}
T {0.5 pF as in bias} 620 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=MHOLDP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 0 {name=l222 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 820 880 0 0 {name=l223 lab=foot_p}
C {devices/lab_pin.sym} 780 850 0 0 {name=l224 lab=test_en}
C {devices/lab_pin.sym} 820 850 0 0 {name=l225 lab=vss}
T {as MTP in bias, returns through the footswitch so it draws nothing with q_en low} 780 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1050 0 0 {name=MHOLDN W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l226 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l228 lab=test_enb}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l229 lab=vdd}
T {as MTN in bias} 980 1100 0 0 0.15 0.15 {}
