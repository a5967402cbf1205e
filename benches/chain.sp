bentune chain: tester procedure, then conversion gain and power

.include ../spice/bentune_rx.spice

xrx rf_p rf_n lo_p lo_n lo_q_p lo_q_n if_p if_n if_q_p if_q_n test_out ibias sck sdi csb rst_n fuse2 fuse1 fuse0 sdo vdd vss bentune_rx

* supply and bias current
vdd vdd 0 {vdd}
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg

* fused code 4 (binary 100), an unfused part
vfuse2 fuse2_src 0 {vdd}
vfuse1 fuse1_src 0 0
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

* RF source, 100 ohm differential
* The -30 dBm test tone at 2350 MHz is on through the procedure; the -50 dBm
* tone at 2360 MHz is on once the mode frame has put the IP in normal mode.
venv_test env_test 0 pwl(0 1 1972n 1 1977n 0)
venv_norm env_norm 0 pwl(0 0 1980n 0 1985n 1)
brf_p rf_src_p 0 v = 0.5*(28.28m*v(env_test)*sin(2*pi*2350e6*time) + 2.828m*v(env_norm)*sin(2*pi*2360e6*time))
brf_n rf_src_n 0 v = -0.5*(28.28m*v(env_test)*sin(2*pi*2350e6*time) + 2.828m*v(env_norm)*sin(2*pi*2360e6*time))
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, held off until normal mode, 1.2 V peak-to-peak a side, 49 ps tanh edges
blo_p lo_src_p 0 v = time < 1980e-9 ? -0.6 : -0.6*tanh(3*cos(2*pi*2.35e9*(time - 1980e-9)))/tanh(3)
blo_n lo_src_n 0 v = time < 1980e-9 ? 0.6 : 0.6*tanh(3*cos(2*pi*2.35e9*(time - 1980e-9)))/tanh(3)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* Q LO, the same a quarter period later
blo_q_p lo_q_src_p 0 v = (time - 0.25/2.35e9) < 1980e-9 ? -0.6 : -0.6*tanh(3*cos(2*pi*2.35e9*((time - 0.25/2.35e9) - 1980e-9)))/tanh(3)
blo_q_n lo_q_src_n 0 v = (time - 0.25/2.35e9) < 1980e-9 ? 0.6 : 0.6*tanh(3*cos(2*pi*2.35e9*((time - 0.25/2.35e9) - 1980e-9)))/tanh(3)
rlo_q_p lo_q_src_p lo_q_p 50
rlo_q_n lo_q_src_n lo_q_n 50

* serial port through 50 ohm, 1 ns edges, from the frames below
* A dummy frame, then a test frame for each code from 7 down to 0, every
* 190 ns from 280 ns, then the best code and a mode frame carrying another.
* The dummy frame loads the first code read, so that code 7 settles as long
* as every other code. Each frame's csb rises 72 ns after its start, and
* each code is read before the next frame is applied.
*frame   90 1 1 00 111
*frame  280 1 1 00 111
*frame  470 1 1 00 110
*frame  660 1 1 00 101
*frame  850 1 1 00 100
*frame 1040 1 1 00 011
*frame 1230 1 1 00 010
*frame 1420 1 1 00 001
*frame 1610 1 1 00 000
*frame 1830 1 1 00 best
*frame 1910 0 0 00 other
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
.include ../build/frames/chain.inc

.control
save v(test_out) v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) i(vdd) v(xrx.code2) v(xrx.code1) v(xrx.code0)
save @m.xrx.xdet.xmip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrx.xdet.xmhf.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xrx.xdet.xmhb.msky130_fd_pr__pfet_01v8_lvt[id]

* run the tester procedure up to the last reading
stop when time > 1866n
tran 20p 2381n 0 20p

* read test_out 163 to 183 ns after each frame's rising csb
meas tran read7 avg v(test_out) from=515n to=535n
meas tran read6 avg v(test_out) from=705n to=725n
meas tran read5 avg v(test_out) from=895n to=915n
meas tran read4 avg v(test_out) from=1085n to=1105n
meas tran read3 avg v(test_out) from=1275n to=1295n
meas tran read2 avg v(test_out) from=1465n to=1485n
meas tran read1 avg v(test_out) from=1655n to=1675n
meas tran read0 avg v(test_out) from=1845n to=1865n

* pick the highest reading, within the tester's 0.5 mV the lowest code
compose codes values 7 6 5 4 3 2 1 0
let reads = 0*vector(8)
let reads[0] = read7
let reads[1] = read6
let reads[2] = read5
let reads[3] = read4
let reads[4] = read3
let reads[5] = read2
let reads[6] = read1
let reads[7] = read0
let pick_tolerance = 0.5e-3
.include measure/pick_code.inc
let best = picked_code
let bit2 = floor(best/4)
let bit1 = floor(best/2) - 2*bit2
let bit0 = best - 2*floor(best/2)
let flipped2 = 1 - bit2
let mode_frame_code = 4*flipped2 + 2*bit1 + bit0

* load the best code, then a mode frame with its MSB flipped
alter vbest_bit2 dc = $&bit2
alter vbest_bit1 dc = $&bit1
alter vbest_bit0 dc = $&bit0
alter vother_bit2 dc = $&flipped2
alter vother_bit1 dc = $&bit1
alter vother_bit0 dc = $&bit0
delete all
resume

* conversion gain at 10 MHz over one IF period
* The gain settles within 0.003 dB by 300 ns after the LO starts.
let window_from = 2280n
let window_to = 2380n
let wave = v(if_p) - v(if_n)
let tone_hz = 10e6
.include measure/tone_amplitude.inc
let if_amp = tone_amp
let wave = v(rf_p) - v(rf_n)
let tone_hz = 2360e6
.include measure/tone_amplitude.inc
let rf_amp = tone_amp
let gain_db = 20*log10(if_amp/rf_amp)

* supply power in normal mode
let supply_w = -v(vdd)*i(vdd)
meas tran supply_avg avg supply_w from=2280n to=2380n
let power_mw = supply_avg*1000

* detector supply current in normal mode, through its three devices on vdd
let detector_supply = abs(@m.xrx.xdet.xmip.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xrx.xdet.xmhf.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xrx.xdet.xmhb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran detector_avg avg detector_supply from=2280n to=2380n
let detector_normal_ua = detector_avg*1e6

* tank code in normal mode, which the mode frame must leave at the best code
meas tran normal_code2_v find v(xrx.code2) at=2380n
meas tran normal_code1_v find v(xrx.code1) at=2380n
meas tran normal_code0_v find v(xrx.code0) at=2380n
meas tran supply_v find v(vdd) at=2380n
let normal_code = 4*(normal_code2_v gt supply_v/2) + 2*(normal_code1_v gt supply_v/2) + (normal_code0_v gt supply_v/2)

echo "reading per code, V (7 down to 0):"
print read7 read6 read5 read4 read3 read2 read1 read0
print picked_code picked_read mode_frame_code normal_code
print if_amp rf_amp gain_db power_mw detector_normal_ua
.endc

.end
