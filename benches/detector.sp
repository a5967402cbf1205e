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

* serial port through 50 ohm, 1 ns edges, from the frames below
* Procedure frames start every 250 ns from 100 ns: a dummy, then a test
* frame for each code from 0 up to 7. test_out is read 170 to 180 ns after
* the rising csb that loads each frame. Gain sweep frames for codes 0 up to 7
* follow every 100 ns from 2400 ns, and the tank is read 7 to 47 ns after
* each one loads. The picked code and a mode frame carrying another end it.
*frame  100 1 00 000
*frame  350 1 00 000
*frame  600 1 00 001
*frame  850 1 00 010
*frame 1100 1 00 011
*frame 1350 1 00 100
*frame 1600 1 00 101
*frame 1850 1 00 110
*frame 2100 1 00 111
*frame 2400 1 00 000
*frame 2500 1 00 001
*frame 2600 1 00 010
*frame 2700 1 00 011
*frame 2800 1 00 100
*frame 2900 1 00 101
*frame 3000 1 00 110
*frame 3100 1 00 111
*frame 3220 1 00 picked
*frame 3290 0 00 other
vrst rst_src 0 pwl(0 0 20n 0 21n {vdd})
rrst rst_src rst_n 50
.include ../build/frames/detector.inc

.control
save v(test_out) v(xrx.dp) v(xrx.dn) v(rf_src_p) v(rf_src_n) v(vdd) v(xrx.code2) v(xrx.code1) v(xrx.code0)

* run the procedure up to the last reading
stop when time > 2345n
tran 20p 3410n 0 20p

* read test_out 170 to 180 ns after each load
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

* load the picked code after the gain sweep, then a mode frame with its MSB flipped
let bit2 = floor(picked/4)
let bit1 = floor(picked/2) - 2*bit2
let bit0 = picked - 2*floor(picked/2)
let flipped2 = 1 - bit2
let mode_frame_code = 4*flipped2 + 2*bit1 + bit0
alter vpicked_bit2 dc = $&bit2
alter vpicked_bit1 dc = $&bit1
alter vpicked_bit0 dc = $&bit0
alter vother_bit2 dc = $&flipped2
alter vother_bit1 dc = $&bit1
alter vother_bit0 dc = $&bit0
delete all
resume
meas tran normal_v avg v(test_out) from=3390n to=3410n

* tank code in normal mode, which the mode frame must leave at the pick
meas tran normal_code2_v find v(xrx.code2) at=3410n
meas tran normal_code1_v find v(xrx.code1) at=3410n
meas tran normal_code0_v find v(xrx.code0) at=3410n
meas tran supply_v find v(vdd) at=3410n
let normal_code = 4*(normal_code2_v gt supply_v/2) + 2*(normal_code1_v gt supply_v/2) + (normal_code0_v gt supply_v/2)

* read the same channel's tank gain at each code, 7 to 47 ns after its frame loads
let gains = 0*vector(8)
let tone_hz = 2350e6
foreach code 0 1 2 3 4 5 6 7
  let window_from = 2470n + 100n*$code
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
print normal_v mode_frame_code normal_code
print picked_code ac_peak_code code_error detector_v codes_below codes_above

* write the tank gain per code
echo "code tank_gain" > tank_gain.dat
foreach code 0 1 2 3 4 5 6 7
  let gain_out = gains[$code]
  echo "$code $&gain_out" >> tank_gain.dat
end
.endc

.end
