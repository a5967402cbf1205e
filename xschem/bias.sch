v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias network} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=test_en}
C {devices/iopin.sym} -400 -300 0 0 {name=p3 lab=vb_lna}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -400 -260 0 0 {name=p5 lab=vb_gm}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=vbp_mix}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vb_lo_p}
C {devices/iopin.sym} -400 -200 0 0 {name=p8 lab=vb_lo_n}
C {devices/iopin.sym} -400 -180 0 0 {name=p9 lab=vbn_pma}
C {devices/iopin.sym} -400 -160 0 0 {name=p10 lab=vbp_pma}
C {devices/iopin.sym} -400 -140 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -400 -120 0 0 {name=p12 lab=vb_det}
C {devices/iopin.sym} -400 -100 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
T {NMOS reference: ibias drops 0.25 V across RNC, which biases every NMOS cascode, so the mirror needs no start-up} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=RNC W=0.35 L=12.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 160 30 0 0 {name=l2 lab=nref}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 lab=vss}
T {12.5 kohm, 0.25 V for the cascode} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNRC W=2 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l4 lab=nref}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=nx0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=vss}
T {cascode of the reference} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNR W=2 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l8 lab=nx0}
C {devices/lab_pin.sym} 500 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=vss}
T {20 uA unit, L 1 um for matching} 460 50 0 0 0.15 0.15 {}
T {NMOS sinks, 20 uA a unit} 640 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNP W=2 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l12 lab=np0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=nref}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 lab=vss}
T {feeds the PMOS reference} 780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNPC W=2 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l16 lab=pcas}
C {devices/lab_pin.sym} 980 30 0 0 {name=l17 lab=np0}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MNM W=4 L=1 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l20 lab=nm0}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l22 lab=nref}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l23 lab=vss}
T {40 uA for vbp_mix} 1100 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNMC W=4 L=1 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l24 lab=vbp_mix}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l25 lab=nm0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNA W=4 L=1 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l28 lab=na0}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=nref}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l31 lab=vss}
T {40 uA for vbp_pma} 1420 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNAC W=4 L=1 nf=2 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l32 lab=vbp_pma}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=na0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l35 lab=vss}
T {PMOS reference, the same scheme upside down} 2080 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=RPC W=0.35 L=12.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l44 lab=pref}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l45 lab=pcas}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l46 lab=vss}
T {12.5 kohm} 2220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPRC W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l47 lab=pref}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l48 lab=px0}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l49 lab=pcas}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l50 lab=vdd}
T {cascode of the reference} 2380 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPR W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l51 lab=px0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l53 lab=pref}
C {devices/lab_pin.sym} 20 200 0 0 {name=l54 lab=vdd}
T {20 uA unit} -20 250 0 0 0.15 0.15 {}
T {PMOS sources, 20 uA a unit} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 200 0 0 {name=MPL W=16 L=1 nf=4 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l55 lab=pl0}
C {devices/lab_pin.sym} 340 170 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 300 200 0 0 {name=l57 lab=pref}
C {devices/lab_pin.sym} 340 200 0 0 {name=l58 lab=vdd}
T {80 uA into the LNA replica, 1/31 of M1} 300 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 0 0 {name=MPLC W=16 L=1 nf=4 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 0 {name=l59 lab=vb_lna}
C {devices/lab_pin.sym} 500 170 0 0 {name=l60 lab=pl0}
C {devices/lab_pin.sym} 460 200 0 0 {name=l61 lab=pcas}
C {devices/lab_pin.sym} 500 200 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 200 0 0 {name=MPG W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 0 {name=l63 lab=pg0}
C {devices/lab_pin.sym} 660 170 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l65 lab=pref}
C {devices/lab_pin.sym} 660 200 0 0 {name=l66 lab=vdd}
T {40 uA for vb_gm} 620 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPGC W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 lab=vb_gm}
C {devices/lab_pin.sym} 820 170 0 0 {name=l68 lab=pg0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l69 lab=pcas}
C {devices/lab_pin.sym} 820 200 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 200 0 0 {name=MPN W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l71 lab=pn0}
C {devices/lab_pin.sym} 980 170 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 940 200 0 0 {name=l73 lab=pref}
C {devices/lab_pin.sym} 980 200 0 0 {name=l74 lab=vdd}
T {40 uA for vbn_pma} 940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 200 0 0 {name=MPNC W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l75 lab=vbn_pma}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l76 lab=pn0}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l77 lab=pcas}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 200 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l79 lab=pd0}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l81 lab=pref}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l82 lab=vdd}
T {20 uA for vb_det} 1260 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=MPDC W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l83 lab=vb_det}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l84 lab=pd0}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l85 lab=pcas}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MPK W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l87 lab=vcas}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l89 lab=pref}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l90 lab=vdd}
T {20 uA for vcas, no cascode so vcas can reach 1.3 V at 1.62 V} 1580 250 0 0 0.15 0.15 {}
T {LNA replica: one 4.8 um finger of M1 under a cascode, so its Vds tracks the core} 1760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MRL2 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l91 lab=vb_lna}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l92 lab=rx}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l93 lab=vcas}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l94 lab=vss}
T {M2 finger, same density as the core} 1900 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MRL1 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l95 lab=rx}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l97 lab=vb_lna}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l98 lab=vss}
T {M1 finger at 80 uA, 2.5 mA in 150 um} 2060 250 0 0 0.15 0.15 {}
T {Cascode gate: M2 Vgs plus 0.3 V for the Vds of M1} 2240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MRC W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l99 lab=vcas}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l100 lab=rc0}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l101 lab=vcas}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l102 lab=vss}
T {M2 density at 20 uA} 2380 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RCAS W=0.35 L=15.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l103 lab=rc0}
C {devices/lab_pin.sym} 0 430 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l105 lab=vss}
T {15 kohm, 0.3 V} -20 450 0 0 0.15 0.15 {}
T {Reference diodes of the blocks} 160 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MDG W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 0 {name=l106 lab=vb_gm}
C {devices/lab_pin.sym} 340 430 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 300 400 0 0 {name=l108 lab=vb_gm}
C {devices/lab_pin.sym} 340 400 0 0 {name=l109 lab=vss}
T {vb_gm: 40 uA reference of the mixer} 300 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MDN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l110 lab=vbn_pma}
C {devices/lab_pin.sym} 500 430 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 460 400 0 0 {name=l112 lab=vbn_pma}
C {devices/lab_pin.sym} 500 400 0 0 {name=l113 lab=vss}
T {vbn_pma: 40 uA reference of the PMA} 460 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MDD W=5 L=1 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 0 {name=l114 lab=vb_det}
C {devices/lab_pin.sym} 660 430 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l116 lab=vb_det}
C {devices/lab_pin.sym} 660 400 0 0 {name=l117 lab=vss}
T {vb_det: the 4 uA density of a 1 um device} 620 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MDM W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l118 lab=vbp_mix}
C {devices/lab_pin.sym} 820 370 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l120 lab=vbp_mix}
C {devices/lab_pin.sym} 820 400 0 0 {name=l121 lab=vdd}
T {vbp_mix: 40 uA reference of the mixer} 780 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 400 0 0 {name=MDA W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 0 {name=l122 lab=vbp_pma}
C {devices/lab_pin.sym} 980 370 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 940 400 0 0 {name=l124 lab=vbp_pma}
C {devices/lab_pin.sym} 980 400 0 0 {name=l125 lab=vdd}
T {vbp_pma: 40 uA reference of the PMA} 940 450 0 0 0.15 0.15 {}
T {Common-mode reference: matched 60 kohm halves} 1120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 400 0 0 {name=RCM1 W=1.41 L=260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l127 lab=vcm}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l128 lab=vss}
T {60 kohm, W 1.41 L 260: 16x the area of a W 0.35 unit, so vcm spreads about 0.6 mV (one sigma) instead of 2.5 mV} 1260 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=RCM2 W=1.41 L=260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l131 lab=vss}
T {60 kohm} 1420 450 0 0 0.15 0.15 {}
T {Decoupling, 0.5 pF a line} 1600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=CD_VB_LNA W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l132 lab=vb_lna}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 400 0 0 {name=CD_VCAS W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l134 lab=vcas}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 400 0 0 {name=CD_VB_GM W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 370 0 0 {name=l136 lab=vb_gm}
C {devices/lab_pin.sym} 2080 430 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 400 0 0 {name=CD_VBN_PMA W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l138 lab=vbn_pma}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CD_VB_DET W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l140 lab=vb_det}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CD_VCM W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l142 lab=vcm}
C {devices/lab_pin.sym} 0 630 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 600 0 0 {name=CD_VBP_MIX W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 160 570 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 160 630 0 0 {name=l145 lab=vbp_mix}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=CD_VBP_PMA W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 320 630 0 0 {name=l147 lab=vbp_pma}
T {LO gate bias and test-mode hold} 0 760 0 0 0.2 0.2 {}
T {vdd/3 from three matched 40 kohm units a side; each side its own divider, so LO kick-back stays off vcm} 0 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 900 0 0 {name=RLP1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 870 0 0 {name=l1000 lab=vdd}
C {devices/lab_pin.sym} 160 930 0 0 {name=l1001 lab=lo_top_p}
C {devices/lab_pin.sym} 140 900 0 0 {name=l1002 lab=vss}
T {40 kohm unit, 15 uA} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 900 0 0 {name=RLP2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 870 0 0 {name=l1003 lab=lo_top_p}
C {devices/lab_pin.sym} 320 930 0 0 {name=l1004 lab=vb_lo_p}
C {devices/lab_pin.sym} 300 900 0 0 {name=l1005 lab=vss}
T {40 kohm unit} 300 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 900 0 0 {name=RLP3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 870 0 0 {name=l1006 lab=vb_lo_p}
C {devices/lab_pin.sym} 480 930 0 0 {name=l1007 lab=vss}
C {devices/lab_pin.sym} 460 900 0 0 {name=l1008 lab=vss}
T {40 kohm unit} 460 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 1100 0 0 {name=RLN1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1070 0 0 {name=l1009 lab=vdd}
C {devices/lab_pin.sym} 160 1130 0 0 {name=l1010 lab=lo_top_n}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l1011 lab=vss}
T {40 kohm unit, 15 uA} 140 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1100 0 0 {name=RLN2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l1012 lab=lo_top_n}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l1013 lab=vb_lo_n}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l1014 lab=vss}
T {40 kohm unit} 300 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 1100 0 0 {name=RLN3 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l1015 lab=vb_lo_n}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l1016 lab=vss}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l1017 lab=vss}
T {40 kohm unit} 460 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MTP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l1018 lab=vb_lo_p}
C {devices/lab_pin.sym} 780 900 0 0 {name=l1019 lab=test_en}
C {devices/lab_pin.sym} 820 930 0 0 {name=l1020 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l1021 lab=vss}
T {test mode: vb_lo_p to vss, 200 ohm against 27 kohm} 780 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MTN W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l1022 lab=vdd}
C {devices/lab_pin.sym} 980 900 0 0 {name=l1023 lab=test_enb}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l1024 lab=vb_lo_n}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l1025 lab=vdd}
T {test mode: vb_lo_n to vdd} 980 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l1026 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l1027 lab=test_en}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l1028 lab=test_enb}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l1029 lab=vdd}
T {minimum inverter for the header gate} 1180 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l1030 lab=test_enb}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l1031 lab=test_en}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l1032 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l1033 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CD_VB_LO_P W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l1034 lab=vb_lo_p}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l1035 lab=vss}
T {0.5 pF, holds the LO bias against kick-back} 1580 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 900 0 0 {name=CD_VB_LO_N W=15.6 L=15.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 870 0 0 {name=l1036 lab=vb_lo_n}
C {devices/lab_pin.sym} 1760 930 0 0 {name=l1037 lab=vss}
