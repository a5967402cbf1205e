v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank tuning array} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=b0}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=b1}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=b2}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {CFIX: 0.224 pF fixed part across dp and dn (each side sees twice it); with the I and Q mixers both on the tank, puts the extracted tt peak on code 4} -400 120 0 0 0.2 0.2 {}
T {Drawn as two antiparallel halves so that dp and dn each carry one top and one bottom plate; 7.3 um squares, 54 fF below the 8.15 um pair that served the I mixer alone, make room for the Q mixer's input} -400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 200 0 0 {name=CFIXP W=7.3 L=7.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 170 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} -300 230 0 0 {name=l2 lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=CFIXN W=7.3 L=7.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 0 {name=l129 lab=dn}
C {devices/lab_pin.sym} -200 230 0 0 {name=l130 lab=dp}
T {Units: 69 fF a side when on (5.5 % of the tank, 2.8 % of f0, about 65 MHz), a few fF when off} 0 -330 0 0 0.2 0.2 {}
T {CA and CB both have their top plate on the tank rail and their bottom plate on the switch node, because the bottom plate carries the larger load to substrate and dp and dn must see the same} 0 -370 0 0 0.2 0.2 {}
T {Switch: 10 um gives about 50 ohm, unit Q near 45 at 2350 MHz; its nodes sit at vss when on and vdd when off} 0 -310 0 0 0.2 0.2 {}
T {One 10 um finger, so that the switch is drawn on the axis with a and c mirrored and equal junctions on both sides} 0 -350 0 0 0.2 0.2 {}
T {Bias resistors: 19 kohm keeps the off unit floating at RF} 0 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CA0 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l3 lab=dp}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l4 lab=a0}
C {sky130_fd_pr/nfet_01v8.sym} 60 0 0 0 {name=MS0 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l5 lab=a0}
C {devices/lab_pin.sym} 40 0 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 80 30 0 0 {name=l7 lab=c0}
C {devices/lab_pin.sym} 80 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CB0 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 0 180 0 0 {name=l10 lab=c0}
C {sky130_fd_pr/res_high_po.sym} 150 -100 0 0 {name=RA0 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -130 0 0 {name=l11 lab=a0}
C {devices/lab_pin.sym} 150 -70 0 0 {name=l12 lab=nb0}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 100 0 0 {name=RB0 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 70 0 0 {name=l14 lab=c0}
C {devices/lab_pin.sym} 150 130 0 0 {name=l15 lab=nb0}
C {devices/lab_pin.sym} 130 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=CA1 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l17 lab=dp}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l18 lab=a1}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MS1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l19 lab=a1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l20 lab=b1}
C {devices/lab_pin.sym} 280 30 0 0 {name=l21 lab=c1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=CB1 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 0 {name=l23 lab=dn}
C {devices/lab_pin.sym} 200 180 0 0 {name=l24 lab=c1}
C {sky130_fd_pr/res_high_po.sym} 350 -100 0 0 {name=RA1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 -130 0 0 {name=l25 lab=a1}
C {devices/lab_pin.sym} 350 -70 0 0 {name=l26 lab=nb1}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 100 0 0 {name=RB1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 350 70 0 0 {name=l28 lab=c1}
C {devices/lab_pin.sym} 350 130 0 0 {name=l29 lab=nb1}
C {devices/lab_pin.sym} 330 100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=CA2 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l31 lab=dp}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l32 lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MS2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l33 lab=a2}
C {devices/lab_pin.sym} 440 0 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 480 30 0 0 {name=l35 lab=c2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=CB2 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l37 lab=dn}
C {devices/lab_pin.sym} 400 180 0 0 {name=l38 lab=c2}
C {sky130_fd_pr/res_high_po.sym} 550 -100 0 0 {name=RA2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 -130 0 0 {name=l39 lab=a2}
C {devices/lab_pin.sym} 550 -70 0 0 {name=l40 lab=nb1}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 100 0 0 {name=RB2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 70 0 0 {name=l42 lab=c2}
C {devices/lab_pin.sym} 550 130 0 0 {name=l43 lab=nb1}
C {devices/lab_pin.sym} 530 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CA3 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l45 lab=dp}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l46 lab=a3}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MS3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l47 lab=a3}
C {devices/lab_pin.sym} 640 0 0 0 {name=l48 lab=b2}
C {devices/lab_pin.sym} 680 30 0 0 {name=l49 lab=c3}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=CB3 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 0 {name=l51 lab=dn}
C {devices/lab_pin.sym} 600 180 0 0 {name=l52 lab=c3}
C {sky130_fd_pr/res_high_po.sym} 750 -100 0 0 {name=RA3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l53 lab=a3}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l54 lab=nb2}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 100 0 0 {name=RB3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 70 0 0 {name=l56 lab=c3}
C {devices/lab_pin.sym} 750 130 0 0 {name=l57 lab=nb2}
C {devices/lab_pin.sym} 730 100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -150 0 0 {name=CA4 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l59 lab=dp}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l60 lab=a4}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MS4 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l61 lab=a4}
C {devices/lab_pin.sym} 840 0 0 0 {name=l62 lab=b2}
C {devices/lab_pin.sym} 880 30 0 0 {name=l63 lab=c4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=CB4 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l65 lab=dn}
C {devices/lab_pin.sym} 800 180 0 0 {name=l66 lab=c4}
C {sky130_fd_pr/res_high_po.sym} 950 -100 0 0 {name=RA4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 -130 0 0 {name=l67 lab=a4}
C {devices/lab_pin.sym} 950 -70 0 0 {name=l68 lab=nb2}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 950 100 0 0 {name=RB4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 70 0 0 {name=l70 lab=c4}
C {devices/lab_pin.sym} 950 130 0 0 {name=l71 lab=nb2}
C {devices/lab_pin.sym} 930 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -150 0 0 {name=CA5 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l73 lab=dp}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l74 lab=a5}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MS5 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l75 lab=a5}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l76 lab=b2}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l77 lab=c5}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=CB5 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l79 lab=dn}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l80 lab=c5}
C {sky130_fd_pr/res_high_po.sym} 1150 -100 0 0 {name=RA5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 -130 0 0 {name=l81 lab=a5}
C {devices/lab_pin.sym} 1150 -70 0 0 {name=l82 lab=nb2}
C {devices/lab_pin.sym} 1130 -100 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 100 0 0 {name=RB5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 70 0 0 {name=l84 lab=c5}
C {devices/lab_pin.sym} 1150 130 0 0 {name=l85 lab=nb2}
C {devices/lab_pin.sym} 1130 100 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=CA6 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l87 lab=dp}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l88 lab=a6}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MS6 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l89 lab=a6}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l90 lab=b2}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l91 lab=c6}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=CB6 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l93 lab=dn}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l94 lab=c6}
C {sky130_fd_pr/res_high_po.sym} 1350 -100 0 0 {name=RA6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -130 0 0 {name=l95 lab=a6}
C {devices/lab_pin.sym} 1350 -70 0 0 {name=l96 lab=nb2}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1350 100 0 0 {name=RB6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 70 0 0 {name=l98 lab=c6}
C {devices/lab_pin.sym} 1350 130 0 0 {name=l99 lab=nb2}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l100 lab=vss}
T {Bit inverters: they only charge the bias resistors, so minimum size} -400 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 420 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -380 390 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -420 420 0 0 {name=l102 lab=b0}
C {devices/lab_pin.sym} -380 450 0 0 {name=l103 lab=nb0}
C {devices/lab_pin.sym} -380 420 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 520 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -380 490 0 0 {name=l105 lab=nb0}
C {devices/lab_pin.sym} -420 520 0 0 {name=l106 lab=b0}
C {devices/lab_pin.sym} -380 550 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} -380 520 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 420 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 390 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} -220 420 0 0 {name=l110 lab=b1}
C {devices/lab_pin.sym} -180 450 0 0 {name=l111 lab=nb1}
C {devices/lab_pin.sym} -180 420 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 520 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -180 490 0 0 {name=l113 lab=nb1}
C {devices/lab_pin.sym} -220 520 0 0 {name=l114 lab=b1}
C {devices/lab_pin.sym} -180 550 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} -180 520 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 420 0 0 {name=l118 lab=b2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l119 lab=nb2}
C {devices/lab_pin.sym} 20 420 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l121 lab=nb2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l122 lab=b2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l124 lab=vss}
