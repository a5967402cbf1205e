bentune chain: tester procedure, then conversion gain and power

.include ../spice/bentune_rx.spice

xrx rf_p rf_n lo_p lo_n if_p if_n test_out ibias sck sdi csb rst_n fuse2 fuse1 fuse0 sdo vdd vss bentune_rx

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
ctest test_out 0 10p
csdo sdo 0 1p

* RF source, 100 ohm differential
* The -30 dBm test tone at 2350 MHz is on through the procedure; the -50 dBm
* tone at 2360 MHz is on once the final frame has put the IP in normal mode.
venv_test env_test 0 pwl(0 1 2392n 1 2397n 0)
venv_norm env_norm 0 pwl(0 0 2400n 0 2405n 1)
brf_p rf_src_p 0 v = 0.5*(28.28m*v(env_test)*sin(2*pi*2350e6*time) + 2.828m*v(env_norm)*sin(2*pi*2360e6*time))
brf_n rf_src_n 0 v = -0.5*(28.28m*v(env_test)*sin(2*pi*2350e6*time) + 2.828m*v(env_norm)*sin(2*pi*2360e6*time))
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, held off until normal mode, 1.2 V peak-to-peak a side, 50 ps edges
.param lo_rise = 62.5p
vlo_p lo_src_p 0 pulse(-0.6 0.6 2400n {lo_rise} {lo_rise} {0.5/2.35e9 - lo_rise} {1/2.35e9})
vlo_n lo_src_n 0 pulse(0.6 -0.6 2400n {lo_rise} {lo_rise} {0.5/2.35e9 - lo_rise} {1/2.35e9})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* serial port through 50 ohm, 1 ns edges
* Frames start every 250 ns from 100 ns: a dummy {1,0}, then {1,code} for
* codes 7 down to 0, then {0,best}. sck runs at 100 MHz and rises 7 ns into
* each 10 ns bit slot.
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
vsck sck_src 0 pulse(0 {vdd} 7n 1n 1n 4n 10n)
rsck sck_src sck 50
vcsb csb_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 142n 0 143n {vdd} 350n {vdd} 351n 0 392n 0 393n {vdd}
+ 600n {vdd} 601n 0 642n 0 643n {vdd} 850n {vdd} 851n 0 892n 0 893n {vdd} 1100n {vdd} 1101n 0 1142n 0 1143n {vdd}
+ 1350n {vdd} 1351n 0 1392n 0 1393n {vdd} 1600n {vdd} 1601n 0 1642n 0 1643n {vdd} 1850n {vdd} 1851n 0 1892n 0 1893n {vdd}
+ 2100n {vdd} 2101n 0 2142n 0 2143n {vdd} 2350n {vdd} 2351n 0 2392n 0 2393n {vdd})
rcsb csb_src csb 50
vsdi_fixed sdi_fixed 0 pwl(0n 0 102n 0 103n 1 112n 1 113n 0 352n 0 353n 1 392n 1 393n 0 602n 0 603n 1 632n 1 633n 0
+ 852n 0 853n 1 872n 1 873n 0 882n 0 883n 1 892n 1 893n 0 1102n 0 1103n 1 1122n 1 1123n 0
+ 1352n 0 1353n 1 1362n 1 1363n 0 1372n 0 1373n 1 1392n 1 1393n 0 1602n 0 1603n 1 1612n 1 1613n 0 1622n 0 1623n 1 1632n 1 1633n 0
+ 1852n 0 1853n 1 1862n 1 1863n 0 1882n 0 1883n 1 1892n 1 1893n 0 2102n 0 2103n 1 2112n 1 2113n 0)

* code bits of the final frame, set by the procedure below
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vwin2 win2 0 pwl(0 0 2362n 0 2363n 1 2372n 1 2373n 0)
vwin1 win1 0 pwl(0 0 2372n 0 2373n 1 2382n 1 2383n 0)
vwin0 win0 0 pwl(0 0 2382n 0 2383n 1 2392n 1 2393n 0)
bsdi sdi_src 0 v = {vdd}*(v(sdi_fixed) + v(sel2)*v(win2) + v(sel1)*v(win1) + v(sel0)*v(win0))
rsdi sdi_src sdi 50

.control
save v(test_out) v(if_p) v(if_n) v(rf_p) v(rf_n) v(vdd) i(vdd)
save @m.xrx.xdet.xmip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrx.xdet.xmhf.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xrx.xdet.xmhb.msky130_fd_pr__pfet_01v8_lvt[id]

* run the tester procedure up to the last reading
stop when time > 2346n
tran 20p 3000n 0 20p

* read test_out 225 to 245 ns after each frame
meas tran read7 avg v(test_out) from=575n to=595n
meas tran read6 avg v(test_out) from=825n to=845n
meas tran read5 avg v(test_out) from=1075n to=1095n
meas tran read4 avg v(test_out) from=1325n to=1345n
meas tran read3 avg v(test_out) from=1575n to=1595n
meas tran read2 avg v(test_out) from=1825n to=1845n
meas tran read1 avg v(test_out) from=2075n to=2095n
meas tran read0 avg v(test_out) from=2325n to=2345n

* pick the highest reading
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
.include measure/pick_code.inc
let best = picked_code
let bit2 = floor(best/4)
let bit1 = floor(best/2) - 2*bit2
let bit0 = best - 2*floor(best/2)

* load {0, best} and finish in normal mode
alter vsel2 dc = $&bit2
alter vsel1 dc = $&bit1
alter vsel0 dc = $&bit0
delete all
resume

* conversion gain at 10 MHz over two IF periods
let window_from = 2800n
let window_to = 3000n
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
meas tran supply_avg avg supply_w from=2800n to=3000n
let power_mw = supply_avg*1000

* detector supply current in normal mode, through its three devices on vdd
let detector_supply = abs(@m.xrx.xdet.xmip.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xrx.xdet.xmhf.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xrx.xdet.xmhb.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran detector_avg avg detector_supply from=2800n to=3000n
let detector_normal_ua = detector_avg*1e6

echo "reading per code, V (7 down to 0):"
print read7 read6 read5 read4 read3 read2 read1 read0
print picked_code picked_read
print if_amp rf_amp gain_db power_mw detector_normal_ua
.endc

.end
