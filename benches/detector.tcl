#!/usr/bin/env tclsh
# bentune detector: tester procedure against the tank gain peak of the same channel

set bench detector
set root [pwd]
set measure [file join $root benches measure]
source [file join $root benches command.tcl]
source [file join $root benches serial_frames.tcl]
require_environment $bench
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
copy_levels

# Procedure frames start every 190 ns from 90 ns: a dummy, then a test
# frame for each code from 0 up to 7, each read 171 to 181 ns after its
# rising csb, while the next frame is shifted in and before it is applied.
# The procedure runs with q_en high, as the radio does. The run ends with
# the last reading, because the `chain` bench holds a fused code through
# mode frames.
set frames {{90 1 1 00 000}}
for {set code 0} {$code < 8} {incr code} {
    lappend frames [list [expr {280 + 190*$code}] 1 1 00 [format %03b $code]]
}
set readings ""
foreach name {dummy code0 code1 code2 code3 code4 code5 code6 code7} from {333 523 713 903 1093 1283 1473 1663 1853} {
    append readings "meas tran reading_$name avg v(test_out) from=${from}n to=[expr {$from + 10}]n\n"
}

# tester procedure on the whole channel, fused code 4 (an unfused part)
puts stderr "$bench: $corner, tester procedure through the register"
set procedure [simulate procedure [deck "bentune $bench: tester procedure on the whole channel\n[channel {* -30 dBm test tone at 2350 MHz, 100 ohm differential
brf_p rf_src_p 0 v = @HALF@*sin(2*pi*2350e6*time)
brf_n rf_src_n 0 v = -@HALF@*sin(2*pi*2350e6*time)
} [serial_frames::sources $frames] off]
.control
save v(test_out)

* run the procedure up to the last reading
tran 20p 1865n 0 20p
@READINGS@

* pick the highest reading, within the tester's 0.5 mV the lowest code
compose codes values 0 1 2 3 4 5 6 7
let reads = 0*vector(8)
let reads\[0\] = reading_code0
let reads\[1\] = reading_code1
let reads\[2\] = reading_code2
let reads\[3\] = reading_code3
let reads\[4\] = reading_code4
let reads\[5\] = reading_code5
let reads\[6\] = reading_code6
let reads\[7\] = reading_code7
let pick_tolerance = 0.5e-3
.include @MEASURE@/pick_code.inc
let picked = picked_code
let detector_v = picked_read
print reading_dummy reading_code0 reading_code1 reading_code2 reading_code3
print reading_code4 reading_code5 reading_code6 reading_code7
print picked detector_v
print @m.xrx.xmix.xm1p.msky130_fd_pr__nfet_01v8\[delvto\]
.endc
.end
" @F2@ $vdd @F1@ 0 @F0@ 0 @HALF@ [expr {[emf -30]/2}] @LO@ 2.35e9 @READINGS@ $readings]]
set picked [figure $procedure picked]
# AC tank gain of the same part at each code, detector off as in normal
# mode, with q_en high as the procedure ran and then with q_en low, where
# every other row is taken, then the test-mode search
# This deck holds the channel's analog blocks in the channel's order, so
# each device draws the same mismatch sample as in the procedure.
puts stderr "$bench: $corner, tank gain of the same part at each code"
set gains [simulate tank_gain [deck "bentune $bench: tank gain at each code\n$front_end
vrf_p rf_src_p 0 dc 0 ac 0.5 sin(0 0 2350meg)
vrf_n rf_src_n 0 dc 0 ac 0.5 180 sin(0 0 2350meg)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.control
save v(dp) v(dn) v(vbp_mix_q)
op
print @m.xmix.xm1p.msky130_fd_pr__nfet_01v8\[delvto\]
setplot const
let supply = @VDD@
let gains = 0*vector(8)
let code = 0
while code < 8
  let level2 = floor(code/4)*supply
  let level1 = (floor(code/2) - 2*floor(code/4))*supply
  let level0 = (code - 2*floor(code/2))*supply
  alter vb2 dc = \$&level2
  alter vb1 dc = \$&level1
  alter vb0 dc = \$&level0
  ac lin 1 2350meg 2350meg
  let gains\[code\] = mag(v(dp) - v(dn))
  destroy
  let code = code + 1
end
compose codes values 0 1 2 3 4 5 6 7
let reads = gains
let pick_tolerance = 0
.include @MEASURE@/pick_code.inc
let ac_peak_code = picked_code
@GAINS@
print ac_peak_code

* the same sweep with the Q path off
alter vqen dc = 0
setplot const
let gains_q_off = 0*vector(8)
let q_off_line = 0*vector(1)
op
let q_off_line\[0\] = v(vbp_mix_q)
destroy
let code = 0
while code < 8
  let level2 = floor(code/4)*supply
  let level1 = (floor(code/2) - 2*floor(code/4))*supply
  let level0 = (code - 2*floor(code/2))*supply
  alter vb2 dc = \$&level2
  alter vb1 dc = \$&level1
  alter vb0 dc = \$&level0
  ac lin 1 2350meg 2350meg
  let gains_q_off\[code\] = mag(v(dp) - v(dn))
  destroy
  let code = code + 1
end
let reads = gains_q_off
.include @MEASURE@/pick_code.inc
let ac_peak_code_q_off = picked_code
print ac_peak_code_q_off
print q_off_line
alter vqen dc = @VDD@
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
.include @MEASURE@/code_search.inc
print search_code
.endc
.end
" @B0@ 0 @B1@ 0 @B2@ 0 @GAINS@ [join [lmap code {0 1 2 3 4 5 6 7} {format "let tank_gain_%d = gains\[%d\]\nprint tank_gain_%d" $code $code $code}] "\n"]]]

# the two processes must have drawn the same part
set first [figure $procedure {@m.xrx.xmix.xm1p.msky130_fd_pr__nfet_01v8\[delvto\]}]
set second [figure $gains {@m.xmix.xm1p.msky130_fd_pr__nfet_01v8\[delvto\]}]
if {$first != $second} {
    puts stderr "$bench: the procedure and the gain sweep drew different parts (delvto $first against $second)"
    exit 1
}
set peak [figure $gains ac_peak_code]
set peak_q_off [figure $gains ac_peak_code_q_off]
if {abs([figure $gains q_off_line] - $vdd) > 0.01} {
    puts stderr "$bench: the Q path's folding tap did not reach vdd with q_en low"
    exit 1
}
set search [figure $gains search_code]

# write the tank gain per code
set handle [open [file join $work tank_gain.dat] w]
puts $handle "code tank_gain"
for {set code 0} {$code < 8} {incr code} {
    puts $handle "$code [figure $gains tank_gain_$code]"
}
close $handle

# figures
foreach name {reading_dummy reading_code0 reading_code1 reading_code2 reading_code3 reading_code4 reading_code5 reading_code6 reading_code7 detector_v} {
    puts "$name = [figure $procedure $name]"
}
puts "picked_code = [expr {int($picked)}]"
puts "ac_peak_code = [expr {int($peak)}]"
puts "code_error = [expr {int(abs($picked - $peak))}]"
puts "ac_peak_code_q_off = [expr {int($peak_q_off)}]"
puts "code_error_q_off = [expr {int(abs($picked - $peak_q_off))}]"
puts "search_code = [expr {int($search)}]"
puts "search_error = [expr {int(abs($picked - $search))}]"
puts "codes_below = [expr {int($picked)}]"
puts "codes_above = [expr {7 - int($picked)}]"
