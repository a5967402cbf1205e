v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA core, one half a side} -300 -260 0 0 0.4 0.4 {}
T {M1: 150 um in 5 um fingers at 2.3 mA, for gm and a Cgs that sets the input Q near 1.5} 140 90 0 0 0.2 0.2 {}
T {M2: cascode at two thirds of M1, cuts Cgd feedback and shields the input from the tank} 140 -30 0 0 0.2 0.2 {}
T {Cex: 0.32 pF MIM across gate and source, Ct near 0.45 pF with Lg 9 nH and Ls 0.8 nH once the drawn core's 21 fF of gate-source wiring is added; a larger Ct lowers the input Q and raises NF} -150 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=sp}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=dp}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} -300 -80 0 0 {name=p7 lab=vcas}
C {devices/iopin.sym} -300 -60 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1P W=150 L=0.15 nf=30 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=sp}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M2P W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l5 lab=dp}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l6 lab=vcas}
C {devices/lab_pin.sym} 120 10 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CEXP W=12.2 L=12.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=gp}
C {devices/lab_pin.sym} 0 180 0 0 {name=l10 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M1N W=150 L=0.15 nf=30 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 520 130 0 0 {name=l23 lab=sn}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M2N W=100 L=0.15 nf=20 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l26 lab=vcas}
C {devices/lab_pin.sym} 520 10 0 0 {name=l27 lab=xn}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=CEXN W=12.2 L=12.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l29 lab=gn}
C {devices/lab_pin.sym} 400 180 0 0 {name=l30 lab=sn}
