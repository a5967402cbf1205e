v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core, one half a side} -300 -260 0 0 0.4 0.4 {}
T {M1: 150 um in 5 um fingers at 2.3 mA, for gm and a Cgs that sets the input Q near 1.5} 140 90 0 0 0.2 0.2 {}
T {Cex: 0.32 pF MIM across gate and source, Ct near 0.45 pF with Lg 9 nH and Ls 0.8 nH once the drawn core's 21 fF of gate-source wiring is added; a larger Ct lowers the input Q and raises NF} -150 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=dp}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vcas}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=gate_b}
C {devices/iopin.sym} -300 -40 0 0 {name=p10 lab=gate_c}
C {devices/iopin.sym} -300 -20 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1P W=150 L=0.15 nf=30 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CEXP W=12.2 L=12.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=gp}
C {devices/lab_pin.sym} 0 180 0 0 {name=l10 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M1N W=150 L=0.15 nf=30 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 520 130 0 0 {name=l23 lab=sn}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=CEXN W=12.2 L=12.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l29 lab=gn}
C {devices/lab_pin.sym} 400 180 0 0 {name=l30 lab=sn}
T {M2 is split three ways so that low mode steers three quarters of M1's current to vdd while xp sees the same load. Together M2a and M2b are the 100 um cascode of high mode, at two thirds of M1} -300 -420 0 0 0.2 0.2 {}
T {M2a: a quarter of the cascode, 25 um in five fingers, gate always on vcas, so the tank keeps a quarter of the current in low mode (-12 dB)} 140 -90 0 0 0.2 0.2 {}
T {M2b: the other three quarters, 75 um in fifteen fingers, gate on gate_b, which is vcas in high and mid modes and vss in low mode} 140 -170 0 0 0.2 0.2 {}
T {M2c: twin of M2b with its drain on vdd, gate on gate_c, which is vcas in low mode only; equal widths keep the gate load on xp the same in every mode} 140 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M2AP W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l101 lab=dp}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l102 lab=vcas}
C {devices/lab_pin.sym} 120 10 0 0 {name=l103 lab=xp}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -120 0 0 {name=M2BP W=75 L=0.15 nf=15 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l105 lab=dp}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l106 lab=gate_b}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l107 lab=xp}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=M2CP W=75 L=0.15 nf=15 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l110 lab=gate_c}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l111 lab=xp}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M2AN W=25 L=0.15 nf=5 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l113 lab=dn}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l114 lab=vcas}
C {devices/lab_pin.sym} 520 10 0 0 {name=l115 lab=xn}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -120 0 0 {name=M2BN W=75 L=0.15 nf=15 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l117 lab=dn}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l118 lab=gate_b}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l119 lab=xn}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -220 0 0 {name=M2CN W=75 L=0.15 nf=15 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 480 -220 0 0 {name=l122 lab=gate_c}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l123 lab=xn}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l124 lab=vss}
