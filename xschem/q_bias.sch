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
T {Enables} 0 -1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1370 0 0 {name=l1 lab=q_enb}
C {devices/lab_pin.sym} 20 -1430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l3 lab=q_en}
C {devices/lab_pin.sym} 20 -1400 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1400 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 0 0 {name=l5 lab=q_enb}
C {devices/lab_pin.sym} 220 -1370 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l7 lab=q_en}
C {devices/lab_pin.sym} 220 -1400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1400 0 0 {name=MTEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1370 0 0 {name=l9 lab=test_enb}
C {devices/lab_pin.sym} 420 -1430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 380 -1400 0 0 {name=l11 lab=test_en}
C {devices/lab_pin.sym} 420 -1400 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1400 0 0 {name=MTEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1430 0 0 {name=l13 lab=test_enb}
C {devices/lab_pin.sym} 620 -1370 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l15 lab=test_en}
C {devices/lab_pin.sym} 620 -1400 0 0 {name=l16 lab=vss}
T {MEP: minimum inverter, its load is two rail switches
MEN: minimum
MTEP: minimum inverter for the hold
MTEN: minimum} 0 -1330 0 0 0.15 0.15 {}
T {Start-up timer: kick is high for 43 to 87 ns after q_en rises, then settled goes high} 0 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -1100 0 0 {name=RKICK W=0.35 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -1130 0 0 {name=l17 lab=q_en}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=l18 lab=q_en_delay}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1100 0 0 {name=CKICK W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1130 0 0 {name=l20 lab=q_en_delay}
C {devices/lab_pin.sym} 200 -1070 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1100 0 0 {name=MKIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l22 lab=settled_b}
C {devices/lab_pin.sym} 420 -1130 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=l24 lab=q_en_delay}
C {devices/lab_pin.sym} 420 -1100 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1100 0 0 {name=MKIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1130 0 0 {name=l26 lab=settled_b}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l28 lab=q_en_delay}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1100 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1070 0 0 {name=l30 lab=settled}
C {devices/lab_pin.sym} 820 -1130 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 780 -1100 0 0 {name=l32 lab=settled_b}
C {devices/lab_pin.sym} 820 -1100 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1100 0 0 {name=MSN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1130 0 0 {name=l34 lab=settled}
C {devices/lab_pin.sym} 1020 -1070 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 980 -1100 0 0 {name=l36 lab=settled_b}
C {devices/lab_pin.sym} 1020 -1100 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1100 0 0 {name=MNAP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1070 0 0 {name=l38 lab=kick_b}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l40 lab=q_en}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1100 0 0 {name=MNAP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1070 0 0 {name=l42 lab=kick_b}
C {devices/lab_pin.sym} 1420 -1130 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l44 lab=settled_b}
C {devices/lab_pin.sym} 1420 -1100 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1100 0 0 {name=MNAN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1130 0 0 {name=l46 lab=kick_b}
C {devices/lab_pin.sym} 1620 -1070 0 0 {name=l47 lab=nand_mid}
C {devices/lab_pin.sym} 1580 -1100 0 0 {name=l48 lab=q_en}
C {devices/lab_pin.sym} 1620 -1100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1100 0 0 {name=MNAN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1130 0 0 {name=l50 lab=nand_mid}
C {devices/lab_pin.sym} 1820 -1070 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=l52 lab=settled_b}
C {devices/lab_pin.sym} 1820 -1100 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1100 0 0 {name=MKBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1070 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 2020 -1130 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1980 -1100 0 0 {name=l56 lab=kick_b}
C {devices/lab_pin.sym} 2020 -1100 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1100 0 0 {name=MKBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1130 0 0 {name=l58 lab=kick}
C {devices/lab_pin.sym} 2220 -1070 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2180 -1100 0 0 {name=l60 lab=kick_b}
C {devices/lab_pin.sym} 2220 -1100 0 0 {name=l61 lab=vss}
T {RKICK: 78 kohm
CKICK: 1 pF, with RKICK sets the kick
MKIP: minimum, limits the crowbar current on the slow edge
MKIN: minimum
MSP: minimum, the tap gates turn on in a few ns
MSN: minimum
MNAP1: NAND of q_en and settled_b, minimum
MNAP2: minimum
MNAN1: W 1, two in series
MNAN2: W 1
MKBP: W 2, drives about 40 fF of switch gates
MKBN: W 1} 0 -1030 0 0 0.15 0.15 {}
T {Taps of the shared lines: series resistor, lvt transmission gate on settled, rail switch on q_en} 0 -800 0 0 0.3 0.3 {}
T {The taps carry no DC, so each Q gate sits at its line. At ss_cold the lines sit at 0.75 to 0.85 V on 1.62 V, where only lvt devices conduct.} 0 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -650 0 0 {name=RGM W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -680 0 0 {name=l62 lab=vb_gm}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l63 lab=vb_gm_series}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -650 0 0 {name=MNGM W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 -680 0 0 {name=l65 lab=vb_gm_series}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l66 lab=vb_gm_q}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l67 lab=settled}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -650 0 0 {name=MPGM W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l69 lab=vb_gm_series}
C {devices/lab_pin.sym} 420 -680 0 0 {name=l70 lab=vb_gm_q}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l71 lab=settled_b}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=MOGM W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -680 0 0 {name=l73 lab=vb_gm_q}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l75 lab=q_enb}
C {devices/lab_pin.sym} 620 -650 0 0 {name=l76 lab=vss}
T {RGM: 19 kohm, 25 ns with the 1.3 pF of Q tail gates
MNGM: W 10, well under R at ss_cold
MPGM: W 10, L 0.35 is the lvt minimum
MOGM: minimum, off level vss} 0 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 -650 0 0 {name=RMIX W=0.35 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -680 0 0 {name=l77 lab=vbp_mix}
C {devices/lab_pin.sym} 900 -620 0 0 {name=l78 lab=vbp_mix_series}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -650 0 0 {name=MNMIX W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -680 0 0 {name=l80 lab=vbp_mix_series}
C {devices/lab_pin.sym} 1120 -620 0 0 {name=l81 lab=vbp_mix_q}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l82 lab=settled}
C {devices/lab_pin.sym} 1120 -650 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -650 0 0 {name=MPMIX W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l84 lab=vbp_mix_series}
C {devices/lab_pin.sym} 1320 -680 0 0 {name=l85 lab=vbp_mix_q}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l86 lab=settled_b}
C {devices/lab_pin.sym} 1320 -650 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -650 0 0 {name=MOMIX W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -620 0 0 {name=l88 lab=vbp_mix_q}
C {devices/lab_pin.sym} 1520 -680 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l90 lab=q_en}
C {devices/lab_pin.sym} 1520 -650 0 0 {name=l91 lab=vdd}
T {RMIX: 6.8 kohm, 29 ns with the 4.2 pF of Q folding gates
MNMIX: W 10, well under R at ss_cold
MPMIX: W 10, L 0.35 is the lvt minimum
MOMIX: minimum, off level vdd} 900 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -650 0 0 {name=RNPMA W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -680 0 0 {name=l92 lab=vbn_pma}
C {devices/lab_pin.sym} 1800 -620 0 0 {name=l93 lab=vbn_pma_series}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -650 0 0 {name=MNNPMA W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -680 0 0 {name=l95 lab=vbn_pma_series}
C {devices/lab_pin.sym} 2020 -620 0 0 {name=l96 lab=vbn_pma_q}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l97 lab=settled}
C {devices/lab_pin.sym} 2020 -650 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -650 0 0 {name=MPNPMA W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -620 0 0 {name=l99 lab=vbn_pma_series}
C {devices/lab_pin.sym} 2220 -680 0 0 {name=l100 lab=vbn_pma_q}
C {devices/lab_pin.sym} 2180 -650 0 0 {name=l101 lab=settled_b}
C {devices/lab_pin.sym} 2220 -650 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -650 0 0 {name=MONPMA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -680 0 0 {name=l103 lab=vbn_pma_q}
C {devices/lab_pin.sym} 2420 -620 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l105 lab=q_enb}
C {devices/lab_pin.sym} 2420 -650 0 0 {name=l106 lab=vss}
T {RNPMA: 100 kohm, 36 ns with CNPMA, so that the boost tapers off
MNNPMA: W 10, well under R at ss_cold
MPNPMA: W 10, L 0.35 is the lvt minimum
MONPMA: minimum, off level vss} 1800 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -650 0 0 {name=RPPMA W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -680 0 0 {name=l107 lab=vbp_pma}
C {devices/lab_pin.sym} 2700 -620 0 0 {name=l108 lab=vbp_pma_series}
C {devices/lab_pin.sym} 2680 -650 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -650 0 0 {name=MNPPMA W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -680 0 0 {name=l110 lab=vbp_pma_series}
C {devices/lab_pin.sym} 2920 -620 0 0 {name=l111 lab=vbp_pma_q}
C {devices/lab_pin.sym} 2880 -650 0 0 {name=l112 lab=settled}
C {devices/lab_pin.sym} 2920 -650 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -650 0 0 {name=MPPPMA W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -620 0 0 {name=l114 lab=vbp_pma_series}
C {devices/lab_pin.sym} 3120 -680 0 0 {name=l115 lab=vbp_pma_q}
C {devices/lab_pin.sym} 3080 -650 0 0 {name=l116 lab=settled_b}
C {devices/lab_pin.sym} 3120 -650 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -650 0 0 {name=MOPPMA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -620 0 0 {name=l118 lab=vbp_pma_q}
C {devices/lab_pin.sym} 3320 -680 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 3280 -650 0 0 {name=l120 lab=q_en}
C {devices/lab_pin.sym} 3320 -650 0 0 {name=l121 lab=vdd}
T {RPPMA: 28 kohm, 10 ns with the Q PMA tail gate
MNPPMA: W 10, well under R at ss_cold
MPPPMA: W 10, L 0.35 is the lvt minimum
MOPPMA: minimum, off level vdd} 2700 -580 0 0 0.15 0.15 {}
T {Precharge during kick: the taps are charged from replicas of the bias diodes, so that the shared lines give only the last few mV} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPR W=32 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l122 lab=rep_p}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l124 lab=rep_p}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MPRE W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l126 lab=rep_p}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l127 lab=rep_p_sink}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l128 lab=kick}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MPRS W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l130 lab=rep_p_sink}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l132 lab=vb_gm}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MCMIXN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l134 lab=rep_p}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l135 lab=vbp_mix_q}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l136 lab=kick}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MCMIXP W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l138 lab=rep_p}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l139 lab=vbp_mix_q}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l140 lab=kick_b}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MCPPMAN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l142 lab=rep_p}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l143 lab=vbp_pma_q}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l144 lab=kick}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MCPPMAP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l146 lab=rep_p}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l147 lab=vbp_pma_q}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l148 lab=kick_b}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l149 lab=vdd}
T {MPR: four vbp_mix diodes, charges 4.2 pF in about 20 ns
MPRE: drain switch, so that MPRS mirrors exactly
MPRS: four vb_gm diodes, 160 uA
MCMIXN: W 10, as the tap gate
MCMIXP: W 10
MCPPMAN: W 2 for 0.35 pF
MCPPMAP: W 2} 0 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MNRS W=32 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l150 lab=rep_n_src}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l152 lab=vbp_mix}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l153 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MNRE W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l154 lab=rep_n}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l155 lab=rep_n_src}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l156 lab=kick_b}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MNR W=16 L=0.5 nf=4 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l158 lab=rep_n}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l160 lab=rep_n}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -300 0 0 {name=MCGMN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l162 lab=rep_n}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l163 lab=vb_gm_q}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l164 lab=kick}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -300 0 0 {name=MCGMP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 0 0 {name=l166 lab=rep_n}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l167 lab=vb_gm_q}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l168 lab=kick_b}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l169 lab=vdd}
T {MNRS: four vbp_mix diodes, 160 uA
MNRE: W 8 lvt, keeps MNRS out of triode at ss_cold
MNR: four vb_gm diodes
MCGMN: W 4 for 1.3 pF
MCGMP: W 4} 1800 -230 0 0 0.15 0.15 {}
T {Q PMA common-mode boost and hold} 0 0 0 0 0.3 0.3 {}
T {During kick the Q PMA's CMFB tail runs at about ten times its current, so that the Q IF common mode slews up from vss within the kick.} 0 30 0 0 0.2 0.2 {}
T {With q_en low cmfb_q is at vdd, so M8 of the Q PMA is off and the Q IF pins sit at vss through the PMA's feedback resistors.} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MBS W=16 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 0 {name=l170 lab=boost_src}
C {devices/lab_pin.sym} 20 120 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l172 lab=vbp_mix}
C {devices/lab_pin.sym} 20 150 0 0 {name=l173 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MBE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 0 {name=l174 lab=vbn_pma_q}
C {devices/lab_pin.sym} 220 120 0 0 {name=l175 lab=boost_src}
C {devices/lab_pin.sym} 180 150 0 0 {name=l176 lab=kick_b}
C {devices/lab_pin.sym} 220 150 0 0 {name=l177 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MBF W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l178 lab=vbn_pma_q}
C {devices/lab_pin.sym} 420 180 0 0 {name=l179 lab=boost_drain}
C {devices/lab_pin.sym} 380 150 0 0 {name=l180 lab=kick}
C {devices/lab_pin.sym} 420 150 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MBD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l182 lab=boost_drain}
C {devices/lab_pin.sym} 620 180 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 580 150 0 0 {name=l184 lab=vbn_pma_q}
C {devices/lab_pin.sym} 620 150 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=CNPMA W=13.4 L=13.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l186 lab=vbn_pma_q}
C {devices/lab_pin.sym} 800 180 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MCMFB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l188 lab=cmfb_q}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 980 150 0 0 {name=l190 lab=q_en}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l191 lab=vdd}
T {MBS: two vbp_mix diodes, 80 uA
MBE: W 2 switch
MBF: drain switch, W 2
MBD: W 1 L 0.5, the size of the PMA's CMFB tail
CNPMA: 0.36 pF, the boost tapers with RNPMA
MCMFB: minimum, holds cmfb_q at vdd with q_en low and carries no current} 0 220 0 0 0.15 0.15 {}
T {LO gate bias of the Q quad: the dividers of bias with a footswitch each} 0 450 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 550 0 0 {name=RLQP1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 520 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 0 580 0 0 {name=l193 lab=lo_top_q_p}
C {devices/lab_pin.sym} -20 550 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 550 0 0 {name=RLQP2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 520 0 0 {name=l195 lab=lo_top_q_p}
C {devices/lab_pin.sym} 200 580 0 0 {name=l196 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 180 550 0 0 {name=l197 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 550 0 0 {name=RLQP3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 520 0 0 {name=l198 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 400 580 0 0 {name=l199 lab=foot_p}
C {devices/lab_pin.sym} 380 550 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MFOOTP W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l201 lab=foot_p}
C {devices/lab_pin.sym} 620 580 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 580 550 0 0 {name=l203 lab=q_en}
C {devices/lab_pin.sym} 620 550 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 550 0 0 {name=CLQP W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 520 0 0 {name=l205 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 800 580 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RLQN1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 0 730 0 0 {name=l208 lab=lo_top_q_n}
C {devices/lab_pin.sym} -20 700 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=RLQN2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l210 lab=lo_top_q_n}
C {devices/lab_pin.sym} 200 730 0 0 {name=l211 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 180 700 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RLQN3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l213 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 400 730 0 0 {name=l214 lab=foot_n}
C {devices/lab_pin.sym} 380 700 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MFOOTN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l216 lab=foot_n}
C {devices/lab_pin.sym} 620 730 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 580 700 0 0 {name=l218 lab=q_en}
C {devices/lab_pin.sym} 620 700 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CLQN W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l220 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 800 730 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MHOLDP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l222 lab=vb_lo_q_p}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l223 lab=foot_p}
C {devices/lab_pin.sym} 980 550 0 0 {name=l224 lab=test_en}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=MHOLDN W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l226 lab=vb_lo_q_n}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 980 700 0 0 {name=l228 lab=test_enb}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l229 lab=vdd}
T {RLQP1: 40 kohm unit, as in bias
RLQP2: 40 kohm
RLQP3: 40 kohm
MFOOTP: about 100 ohm, vb_lo_q 1 mV above vb_lo
CLQP: 0.5 pF, as in bias
RLQN1: 40 kohm unit, as in bias
RLQN2: 40 kohm
RLQN3: 40 kohm
MFOOTN: about 100 ohm, vb_lo_q 1 mV above vb_lo
CLQN: 0.5 pF, as in bias
MHOLDP: as MTP in bias, returns through the footswitch so that it draws nothing with q_en low
MHOLDN: as MTN in bias} 0 770 0 0 0.15 0.15 {}
