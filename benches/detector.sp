bentune detector: tester procedure against the tank gain peak of the same channel

.include ../spice/bentune_rx.spice

* channel under test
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

* RF source, 100 ohm differential, at 2350 MHz
* The -30 dBm test tone drops to -50 dBm once the last reading is in, so
* that the tank gain sweep after the procedure stays small-signal.
venv env 0 pwl(0 28.284m 2345n 28.284m 2346n 2.8284m)
brf_p rf_src_p 0 v = 0.5*v(env)*sin(2*pi*2350e6*time)
brf_n rf_src_n 0 v = -0.5*v(env)*sin(2*pi*2350e6*time)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO off, pins held at vss through 50 ohm
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* serial port through 50 ohm, 1 ns edges
* Procedure frames start every 250 ns from 100 ns: a dummy {1,0}, then
* {1,code} for codes 0 up to 7. test_out is read 190 to 200 ns after the
* rising csb that loads each frame. Gain sweep frames {1,code} for codes 0
* up to 7 follow every 100 ns from 2400 ns, and the tank is read 7 to 47 ns
* after each one loads. The final frame {0,picked} starts at 3200 ns. sck
* runs at 100 MHz and rises 7 ns into each 10 ns bit slot.
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
vcsb csb_src 0 pwl(0 {vdd} 101n {vdd} 102n 0 142n 0 143n {vdd} 351n {vdd} 352n 0 392n 0 393n {vdd} 601n {vdd}
+ 602n 0 642n 0 643n {vdd} 851n {vdd} 852n 0 892n 0 893n {vdd} 1101n {vdd} 1102n 0 1142n 0 1143n {vdd}
+ 1351n {vdd} 1352n 0 1392n 0 1393n {vdd} 1601n {vdd} 1602n 0 1642n 0 1643n {vdd} 1851n {vdd} 1852n 0 1892n 0
+ 1893n {vdd} 2101n {vdd} 2102n 0 2142n 0 2143n {vdd} 2351n {vdd} 2352n 0 2392n 0 2393n {vdd}
+ 2401n {vdd} 2402n 0 2442n 0 2443n {vdd} 2501n {vdd} 2502n 0 2542n 0 2543n {vdd} 2601n {vdd} 2602n 0 2642n 0
+ 2643n {vdd} 2701n {vdd} 2702n 0 2742n 0 2743n {vdd} 2801n {vdd} 2802n 0 2842n 0 2843n {vdd} 2901n {vdd}
+ 2902n 0 2942n 0 2943n {vdd} 3001n {vdd} 3002n 0 3042n 0 3043n {vdd} 3101n {vdd} 3102n 0 3142n 0 3143n {vdd}
+ 3201n {vdd} 3202n 0 3242n 0 3243n {vdd})
rcsb csb_src csb 50
vsck sck_src 0 pulse(0 {vdd} 7n 1n 1n 4n 10n)
rsck sck_src sck 50
vsdi_fixed sdi_fixed 0 pwl(0 0 102n 0 103n 1 112n 1 113n 0 352n 0 353n 1 362n 1 363n 0 602n 0 603n 1
+ 612n 1 613n 0 632n 0 633n 1 642n 1 643n 0 852n 0 853n 1 862n 1 863n 0 872n 0 873n 1 882n 1 883n 0
+ 1102n 0 1103n 1 1112n 1 1113n 0 1122n 0 1123n 1 1142n 1 1143n 0 1352n 0 1353n 1 1372n 1 1373n 0
+ 1602n 0 1603n 1 1622n 1 1623n 0 1632n 0 1633n 1 1642n 1 1643n 0 1852n 0 1853n 1 1882n 1 1883n 0
+ 2102n 0 2103n 1 2142n 1 2143n 0 2402n 0 2403n 1 2412n 1 2413n 0 2502n 0 2503n 1 2512n 1 2513n 0
+ 2532n 0 2533n 1 2542n 1 2543n 0 2602n 0 2603n 1 2612n 1 2613n 0 2622n 0 2623n 1 2632n 1 2633n 0
+ 2702n 0 2703n 1 2712n 1 2713n 0 2722n 0 2723n 1 2742n 1 2743n 0 2802n 0 2803n 1 2822n 1 2823n 0
+ 2902n 0 2903n 1 2922n 1 2923n 0 2932n 0 2933n 1 2942n 1 2943n 0 3002n 0 3003n 1 3032n 1 3033n 0
+ 3102n 0 3103n 1 3142n 1 3143n 0)

* code bits of the final frame, set once the readings are in
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vwin2 win2 0 pwl(0 0 3212n 0 3213n 1 3222n 1 3223n 0)
vwin1 win1 0 pwl(0 0 3222n 0 3223n 1 3232n 1 3233n 0)
vwin0 win0 0 pwl(0 0 3232n 0 3233n 1 3242n 1 3243n 0)
bsdi sdi_src 0 v = {vdd}*(v(sdi_fixed) + v(sel2)*v(win2) + v(sel1)*v(win1) + v(sel0)*v(win0))
rsdi sdi_src sdi 50

.control
save v(test_out) v(xrx.dp) v(xrx.dn) v(rf_src_p) v(rf_src_n)

* run the procedure up to the last reading
stop when time > 2345n
tran 20p 3300n 0 20p

* read test_out 190 to 200 ns after each load
meas tran reading_dummy avg v(test_out) from=333n to=343n
meas tran reading_code0 avg v(test_out) from=583n to=593n
meas tran reading_code1 avg v(test_out) from=833n to=843n
meas tran reading_code2 avg v(test_out) from=1083n to=1093n
meas tran reading_code3 avg v(test_out) from=1333n to=1343n
meas tran reading_code4 avg v(test_out) from=1583n to=1593n
meas tran reading_code5 avg v(test_out) from=1833n to=1843n
meas tran reading_code6 avg v(test_out) from=2083n to=2093n
meas tran reading_code7 avg v(test_out) from=2333n to=2343n

* pick the highest reading, the lower code on a tie
compose codes values 0 1 2 3 4 5 6 7
let reads = 0*vector(8)
let reads[0] = reading_code0
let reads[1] = reading_code1
let reads[2] = reading_code2
let reads[3] = reading_code3
let reads[4] = reading_code4
let reads[5] = reading_code5
let reads[6] = reading_code6
let reads[7] = reading_code7
.include measure/pick_code.inc
let picked = picked_code
let detector_v = picked_read

* load {0, picked} after the gain sweep and finish in normal mode
let bit2 = floor(picked/4)
let bit1 = floor(picked/2) - 2*bit2
let bit0 = picked - 2*floor(picked/2)
alter vsel2 dc = $&bit2
alter vsel1 dc = $&bit1
alter vsel0 dc = $&bit0
delete all
resume
meas tran normal_v avg v(test_out) from=3280n to=3300n

* read the same channel's tank gain at each code, 7 to 47 ns after its frame loads
let gains = 0*vector(8)
let tone_hz = 2350e6
foreach code 0 1 2 3 4 5 6 7
  let window_from = 2450n + 100n*$code
  let window_to = window_from + 40n
  let wave = v(xrx.dp) - v(xrx.dn)
  .include measure/tone_amplitude.inc
  let tank_amp = tone_amp
  let wave = v(rf_src_p) - v(rf_src_n)
  .include measure/tone_amplitude.inc
  let gains[$code] = tank_amp/tone_amp
end
let reads = gains
.include measure/pick_code.inc
let peak = picked_code

* count the codes left on each side of the pick
let picked_code = picked
let ac_peak_code = peak
let code_error = abs(picked - peak)
let codes_below = picked
let codes_above = 7 - picked
echo "small-signal tank gain per code at 2350 MHz, V/V (0 up to 7):"
print gains
print reading_dummy reading_code0 reading_code1 reading_code2 reading_code3
print reading_code4 reading_code5 reading_code6 reading_code7
print normal_v
print picked_code ac_peak_code code_error detector_v codes_below codes_above

* write the tank gain per code
echo "code tank_gain" > tank_gain.dat
foreach code 0 1 2 3 4 5 6 7
  let gain_out = gains[$code]
  echo "$code $&gain_out" >> tank_gain.dat
end
.endc

.end
