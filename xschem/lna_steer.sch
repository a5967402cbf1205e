v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA cascode steering switches} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=low}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=gate_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p3 lab=gate_c}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=vss}
T {Mode inverter, minimum size: it drives two small gates} -400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 80 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -280 110 0 0 {name=l1 lab=low_n}
C {devices/lab_pin.sym} -320 80 0 0 {name=l2 lab=low}
C {devices/lab_pin.sym} -280 50 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -280 80 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 180 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} -280 150 0 0 {name=l5 lab=low_n}
C {devices/lab_pin.sym} -320 180 0 0 {name=l6 lab=low}
C {devices/lab_pin.sym} -280 210 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 180 0 0 {name=l8 lab=vss}
T {gate_b is vcas while low is at vss (high and mid modes) and vss in low mode; gate_c is its complement} 0 -300 0 0 0.2 0.2 {}
T {MPB, MPC: lvt from vcas, because at 1.27 V an NMOS would have only 0.3 V of Vgs on a 1.62 V supply; 2 um takes a line of about 0.2 pF to within 1 mV of vcas in 5 to 7 ns} 0 -270 0 0 0.2 0.2 {}
T {MNB, MNC: 1 um holds the off line at vss} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -100 0 0 {name=MPB W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l9 lab=gate_b}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l10 lab=low}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l11 lab=vcas}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l13 lab=gate_b}
C {devices/lab_pin.sym} 80 0 0 0 {name=l14 lab=low}
C {devices/lab_pin.sym} 120 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPC W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l17 lab=gate_c}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=low_n}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l19 lab=vcas}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=gate_c}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=low_n}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {CDB, CDC: 0.8 pF of vcas decoupling at each line PMOS, four times the gate load that a line switches, so that a mode change dips vcas by 50 to 60 mV rather than 80 to 95 mV and the tank gain settles to 0.02 dB within 140 ns} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CDB W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 100 230 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CDC W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l27 lab=vcas}
C {devices/lab_pin.sym} 400 230 0 0 {name=l28 lab=vss}
