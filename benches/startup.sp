bentune startup: IF common mode after a supply ramp

.include ../spice/bentune_rx.spice

xrx rf_p rf_n lo_p lo_n lo_q_p lo_q_n if_p if_n if_q_p if_q_n test_out ibias sck sdi csb rst_n fuse2 fuse1 fuse0 sdo vdd vss bentune_rx

* supply ramp from zero and bias current
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg

* fused code 6 (binary 110), which reads as 3 with the fuse bits reversed, so
* that reset without a frame must leave the tank there
vfuse2 fuse2_src 0 pwl(0 0 1u {vdd})
vfuse1 fuse1_src 0 pwl(0 0 1u {vdd})
vfuse0 fuse0_src 0 0
rfuse2 fuse2_src fuse2 50
rfuse1 fuse1_src fuse1 50
rfuse0 fuse0_src fuse0 50

* loads: next filter, tester, read-back
cif_p if_p 0 1p
cif_n if_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
ctest test_out 0 10p
csdo sdo 0 1p

* RF source at rest, 100 ohm differential
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* LO held through the ramp and settling, then running from 4.5 us,
* 1.2 V peak-to-peak a side, 49 ps tanh edges
* Starting the LO late keeps the 2350 MHz edges to the last 0.5 us, which is
* where nearly all the time steps go.
blo_p lo_src_p 0 v = time < 4.5e-6 ? -0.6 : -0.6*tanh(3*cos(2*pi*2.35e9*(time - 4.5e-6)))/tanh(3)
blo_n lo_src_n 0 v = time < 4.5e-6 ? 0.6 : 0.6*tanh(3*cos(2*pi*2.35e9*(time - 4.5e-6)))/tanh(3)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* Q LO, the same a quarter period later
blo_q_p lo_q_src_p 0 v = (time - 0.25/2.35e9) < 4.5e-6 ? -0.6 : -0.6*tanh(3*cos(2*pi*2.35e9*((time - 0.25/2.35e9) - 4.5e-6)))/tanh(3)
blo_q_n lo_q_src_n 0 v = (time - 0.25/2.35e9) < 4.5e-6 ? 0.6 : 0.6*tanh(3*cos(2*pi*2.35e9*((time - 0.25/2.35e9) - 4.5e-6)))/tanh(3)
rlo_q_p lo_q_src_p lo_q_p 50
rlo_q_n lo_q_src_n lo_q_n 50

* serial port idle: csb follows the supply, reset released after the ramp
vcsb csb_src 0 pwl(0 0 1u {vdd})
rcsb csb_src csb 50
vsck sck_src 0 0
rsck sck_src sck 50
vsdi sdi_src 0 0
rsdi sdi_src sdi 50
vrst rst_src 0 pwl(0 0 1200n 0 1201n {vdd})
rrst rst_src rst_n 50

.control
save if_p if_n xrx.vcm xrx.code2 xrx.code1 xrx.code0 vdd
echo "ramping the supply, LO on at 4.5 us, running to 5 us"
tran 1n 5u 0 2n

* common mode with the LO held, then running
let out_cm = (v(if_p) + v(if_n)) / 2
meas tran out_cm_held_v avg out_cm from=4.3u to=4.5u
meas tran out_cm_v avg out_cm from=4.8u to=5u
meas tran vcm_v avg v(xrx.vcm) from=4.8u to=5u
let cm_error_v = out_cm_v - vcm_v
let cm_error_held_v = out_cm_held_v - vcm_v
meas tran out_cm_min_v min out_cm from=4.8u to=5u
meas tran out_cm_max_v max out_cm from=4.8u to=5u

* differential offset at the IF pins, LO running
let out_diff = v(if_p) - v(if_n)
meas tran out_diff_v avg out_diff from=4.8u to=5u
let if_offset_mv = out_diff_v*1000
print out_cm_v vcm_v cm_error_v out_cm_held_v cm_error_held_v out_cm_min_v out_cm_max_v if_offset_mv

* tank code after reset with no frame sent, expected to be the fused 6
meas tran code2_v find v(xrx.code2) at=4.9u
meas tran code1_v find v(xrx.code1) at=4.9u
meas tran code0_v find v(xrx.code0) at=4.9u
meas tran supply_v find v(vdd) at=4.9u
let reset_code = 4*(code2_v gt supply_v/2) + 2*(code1_v gt supply_v/2) + (code0_v gt supply_v/2)
print reset_code
.endc

.end
