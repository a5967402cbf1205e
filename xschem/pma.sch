v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Post-mixer amplifier with CMFB} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=m_p}
C {devices/ipin.sym} -400 -620 0 0 {name=p2 lab=m_n}
C {devices/opin.sym} -400 -600 0 0 {name=p3 lab=if_p}
C {devices/opin.sym} -400 -580 0 0 {name=p4 lab=if_n}
C {devices/ipin.sym} -400 -560 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -540 0 0 {name=p6 lab=vbn_pma}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=vbp_pma}
C {devices/iopin.sym} -400 -500 0 0 {name=p10 lab=cmfb}
C {devices/iopin.sym} -400 -480 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -460 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M5 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=vbp_pma}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {tail, 10x the vbp_pma diode for 0.4 mA} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -380 0 0 {name=M1P W=80 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} -180 -350 0 0 {name=l5 lab=a_n}
C {devices/lab_pin.sym} -180 -410 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l7 lab=sum_p}
C {devices/lab_pin.sym} -180 -380 0 0 {name=l8 lab=vdd}
T {lvt pair, L 0.35: gate near 0.45 V leaves the tail its Vds at ss_cold} -140 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M1N W=80 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l9 lab=a_p}
C {devices/lab_pin.sym} 220 -410 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l11 lab=sum_n}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l12 lab=vdd}
T {body on vdd: the body effect lifts the sources so the pair keeps its Vds at ff, 85 C, 1.62 V} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -220 0 0 {name=M3P W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l13 lab=a_p}
C {devices/lab_pin.sym} -180 -190 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -220 -220 0 0 {name=l15 lab=cm1}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l16 lab=vss}
T {lvt load, 5 uA/um, holds the first-stage level near 0.6 V, under the pair sources} -140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -220 0 0 {name=M3N W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l17 lab=a_n}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l19 lab=cm1}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l20 lab=vss}
T {same L as M6 so the second stage is a 4:1 mirror} 260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -220 0 0 {name=RCP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -250 0 0 {name=l21 lab=a_p}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l22 lab=cm1}
C {devices/lab_pin.sym} -520 -220 0 0 {name=l23 lab=vss}
T {100k first-stage CM sense, 4x ro of the stage} -460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -420 -220 0 0 {name=RCN W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l24 lab=a_n}
C {devices/lab_pin.sym} -420 -190 0 0 {name=l25 lab=cm1}
C {devices/lab_pin.sym} -440 -220 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 -220 0 0 {name=CRP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -340 -250 0 0 {name=l27 lab=a_p}
C {devices/lab_pin.sym} -340 -190 0 0 {name=l28 lab=cm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -220 0 0 {name=CRN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l29 lab=a_n}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l30 lab=cm1}
T {0.2 pF across each RC, about the load gate capacitance, keeps the local CM loop fast} -240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -40 0 0 {name=M6P W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l31 lab=if_p}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l33 lab=a_p}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l34 lab=vss}
T {0.8 mA, gm near 10 mS puts the output pole above 600 MHz with 1 pF} -140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -40 0 0 {name=M6N W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l35 lab=if_n}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l37 lab=a_n}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l38 lab=vss}
T {4x M3 at the same density} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 100 0 0 {name=M8P W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} -180 130 0 0 {name=l39 lab=if_p}
C {devices/lab_pin.sym} -180 70 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l41 lab=cmfb}
C {devices/lab_pin.sym} -180 100 0 0 {name=l42 lab=vdd}
T {CMFB-driven source, density of the error amplifier load} -140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M8N W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 220 130 0 0 {name=l43 lab=if_n}
C {devices/lab_pin.sym} 220 70 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l45 lab=cmfb}
C {devices/lab_pin.sym} 220 100 0 0 {name=l46 lab=vdd}
T {160x ML1 in W/L, 0.8 mA plus the feedback current} 260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -40 0 0 {name=CCP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l47 lab=if_p}
C {devices/lab_pin.sym} -500 -10 0 0 {name=l48 lab=zp}
T {Miller 0.4 pF: GBW above 300 MHz at ss_hot} -460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 40 0 0 {name=RZP W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 10 0 0 {name=l49 lab=zp}
C {devices/lab_pin.sym} -500 70 0 0 {name=l50 lab=a_p}
C {devices/lab_pin.sym} -520 40 0 0 {name=l51 lab=vss}
T {620 ohm nulling: LHP zero near the output pole, 60 deg or more at ff_cold} -460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -40 0 0 {name=CCN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -420 -70 0 0 {name=l52 lab=if_n}
C {devices/lab_pin.sym} -420 -10 0 0 {name=l53 lab=zn}
C {sky130_fd_pr/res_high_po.sym} -420 40 0 0 {name=RZN W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -420 10 0 0 {name=l54 lab=zn}
C {devices/lab_pin.sym} -420 70 0 0 {name=l55 lab=a_n}
C {devices/lab_pin.sym} -440 40 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -400 0 0 {name=R1P W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -430 0 0 {name=l57 lab=m_p}
C {devices/lab_pin.sym} -700 -370 0 0 {name=l58 lab=sum_p}
C {devices/lab_pin.sym} -720 -400 0 0 {name=l59 lab=vss}
T {2k, transimpedance R_L*R2/(R_L+R1)} -660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -620 -400 0 0 {name=R1N W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -430 0 0 {name=l60 lab=m_n}
C {devices/lab_pin.sym} -620 -370 0 0 {name=l61 lab=sum_n}
C {devices/lab_pin.sym} -640 -400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -280 0 0 {name=R2P W=1.41 L=24.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -310 0 0 {name=l63 lab=fb_p}
C {devices/lab_pin.sym} -700 -250 0 0 {name=l64 lab=sum_p}
C {devices/lab_pin.sym} -720 -280 0 0 {name=l65 lab=vss}
T {6k, takes back the gain that the mixer's degeneration gives up} -660 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -620 -280 0 0 {name=R2N W=1.41 L=24.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -310 0 0 {name=l66 lab=fb_n}
C {devices/lab_pin.sym} -620 -250 0 0 {name=l67 lab=sum_n}
C {devices/lab_pin.sym} -640 -280 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -140 0 0 {name=RS1P W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -170 0 0 {name=l69 lab=if_p}
C {devices/lab_pin.sym} -700 -110 0 0 {name=l70 lab=sp1}
C {devices/lab_pin.sym} -720 -140 0 0 {name=l71 lab=vss}
T {20k sense a side from four 5k units} -660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -620 -140 0 0 {name=RS1N W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -170 0 0 {name=l72 lab=if_n}
C {devices/lab_pin.sym} -620 -110 0 0 {name=l73 lab=sn1}
C {devices/lab_pin.sym} -640 -140 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -50 0 0 {name=RS2P W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -80 0 0 {name=l75 lab=sp1}
C {devices/lab_pin.sym} -700 -20 0 0 {name=l76 lab=sp2}
C {devices/lab_pin.sym} -720 -50 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -620 -50 0 0 {name=RS2N W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -80 0 0 {name=l78 lab=sn1}
C {devices/lab_pin.sym} -620 -20 0 0 {name=l79 lab=sn2}
C {devices/lab_pin.sym} -640 -50 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 40 0 0 {name=RS3P W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 10 0 0 {name=l81 lab=sp2}
C {devices/lab_pin.sym} -700 70 0 0 {name=l82 lab=sp3}
C {devices/lab_pin.sym} -720 40 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -620 40 0 0 {name=RS3N W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 10 0 0 {name=l84 lab=sn2}
C {devices/lab_pin.sym} -620 70 0 0 {name=l85 lab=sn3}
C {devices/lab_pin.sym} -640 40 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 130 0 0 {name=RS4P W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 100 0 0 {name=l87 lab=sp3}
C {devices/lab_pin.sym} -700 160 0 0 {name=l88 lab=cm_sense}
C {devices/lab_pin.sym} -720 130 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -620 130 0 0 {name=RS4N W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 100 0 0 {name=l90 lab=sn3}
C {devices/lab_pin.sym} -620 160 0 0 {name=l91 lab=cm_sense}
C {devices/lab_pin.sym} -640 130 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -220 0 0 {name=ME1 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l93 lab=ed}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l94 lab=etail}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l95 lab=cms}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l96 lab=vss}
T {lvt, L 1, 0.1 uA/um: deep weak inversion leaves 0.26 V on the tail at ss_cold with 0.81 V in} 660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -220 0 0 {name=ME2 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l97 lab=cmfb}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l98 lab=etail}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l100 lab=vss}
T {vcm drives only this gate, no DC load on the divider} 960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 0 {name=ML1 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l101 lab=ed}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l103 lab=ed}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l104 lab=vdd}
T {mirror load at 1/160 of M8 in W/L so cmfb sits near ed; 32 um2 a device keeps its share of the CM error near 1 mV (one sigma)} 660 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -380 0 0 {name=ML2 W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l105 lab=cmfb}
C {devices/lab_pin.sym} 920 -410 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l107 lab=ed}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -80 0 0 {name=MET W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 770 -110 0 0 {name=l109 lab=etail}
C {devices/lab_pin.sym} 770 -50 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 730 -80 0 0 {name=l111 lab=vbn_pma}
C {devices/lab_pin.sym} 770 -80 0 0 {name=l112 lab=vss}
T {about 7 uA, narrow W 1 runs below a quarter of the W 4 vbn_pma diode} 810 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -220 0 0 {name=CMP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l113 lab=if_p}
C {devices/lab_pin.sym} 1100 -190 0 0 {name=l114 lab=cmfb}
T {CM Miller 0.8 pF a side, cancels for DM, holds the CM crossing near 7 MHz, under the pole of the larger ML gates} 1140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -220 0 0 {name=CMN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l115 lab=if_n}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l116 lab=cmfb}
T {wire loads, estimated: 20 fF on each output and on cmfb, 10 fF on the summing and first-stage nets} 1000 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 100 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l117 lab=if_p}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1080 100 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 1080 70 0 0 {name=l119 lab=if_n}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1160 100 0 0 {name=CW3 value=20f m=1}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l121 lab=cmfb}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1240 100 0 0 {name=CW4 value=10f m=1}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l123 lab=sum_p}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1320 100 0 0 {name=CW5 value=10f m=1}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l125 lab=sum_n}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1400 100 0 0 {name=CW6 value=10f m=1}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l127 lab=a_p}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 1480 100 0 0 {name=CW7 value=10f m=1}
C {devices/lab_pin.sym} 1480 70 0 0 {name=l129 lab=a_n}
C {devices/lab_pin.sym} 1480 130 0 0 {name=l130 lab=vss}
T {Loop breaks} -1000 -360 0 0 0.3 0.3 {}
T {zero-volt breaks in series with R2 and RS4, where the stability testbench injects into each loop} -1000 -340 0 0 0.2 0.2 {}
C {devices/ammeter.sym} -900 -280 0 0 {name=Vbreak_p savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -900 -310 0 0 {name=l131 lab=fb_p}
C {devices/lab_pin.sym} -900 -250 0 0 {name=l132 lab=if_p}
C {devices/ammeter.sym} -840 -280 0 0 {name=Vbreak_n savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -840 -310 0 0 {name=l133 lab=fb_n}
C {devices/lab_pin.sym} -840 -250 0 0 {name=l134 lab=if_n}
C {devices/ammeter.sym} -900 130 0 0 {name=Vbreak_cm savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} -900 100 0 0 {name=l135 lab=cms}
C {devices/lab_pin.sym} -900 160 0 0 {name=l136 lab=cm_sense}
