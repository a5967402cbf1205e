#!/usr/bin/env tclsh
# bentune chain: conversion gain and power of the whole channel in each gain mode

set bench chain
set root [pwd]
set measure [file join $root benches measure]
source [file join $root benches command.tcl]
source [file join $root benches serial_frames.tcl]
require_environment $bench
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
copy_levels

# tank code at the corner, as the tester procedure picks it
puts stderr "$bench: $corner, searching the tank code"
set code [search_code]
set bits [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
lassign $bits bit2 bit1 bit0

# Each mode frame carries the complement of the fused code, which the array
# must ignore because test_en is 0.
set other [format %03b [expr {$code ^ 7}]]

# Reset leaves high mode, and the LO starts with the run. A mode frame
# starts as each window ends, and the next window starts 180 ns after the
# frame, 108 ns after its rising csb. The steps are held to 2 dB, so a
# mode needs its gain within a few hundredths of a dB, which the LNA's
# steering reaches within 60 ns and the PMA's loops within 150 ns of the LO
# starting. Every window of 100 ns holds one IF period, 235 LO periods and
# 236 tone periods.
set window 100
set high_from 150
set mid_frame [expr {$high_from + $window}]
set mid_from [expr {$mid_frame + 180}]
set low_frame [expr {$mid_from + $window}]
set low_from [expr {$low_frame + 180}]
set stop [expr {$low_from + $window}]
set port [serial_frames::sources [list [list $mid_frame 0 0 01 $other] [list $low_frame 0 0 10 $other]]]

# whole channel at the corner's code, one tone at -50 dBm
puts stderr "$bench: $corner, code $code on the fuse pins, high, mid and low modes at -50 dBm"
set readings ""
foreach mode {high mid low} from [list $high_from $mid_from $low_from] {
    set to [expr {$from + $window}]
    append readings "
* $mode mode
let window_from = ${from}n
let window_to = ${to}n
let wave = v(if_p) - v(if_n)
let tone_hz = 10e6
.include $measure/tone_amplitude.inc
let if_amp = tone_amp
let wave = v(rf_p) - v(rf_n)
let tone_hz = 2360e6
.include $measure/tone_amplitude.inc
let gain_${mode}_db = 20*log10(if_amp/tone_amp)
meas tran supply_$mode avg supply_w from=${from}n to=${to}n
let power_${mode}_mw = supply_$mode*1000
print gain_${mode}_db power_${mode}_mw
"
}
set output [simulate chain [deck "bentune $bench: conversion gain in every gain mode\n[channel {* one tone, 100 ohm differential
vrf_p rf_src_p 0 sin(0 @HALF@ 2360e6)
vrf_n rf_src_n 0 sin(0 -@HALF@ 2360e6)
} $port]
.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) i(vdd) v(xrx.code2) v(xrx.code1) v(xrx.code0) v(xrx.gain1) v(xrx.gain0)
save @m.xrx.xdet.xmip.msky130_fd_pr__pfet_01v8_lvt\[id\] @m.xrx.xdet.xmhf.msky130_fd_pr__pfet_01v8_lvt\[id\]
save @m.xrx.xdet.xmhb.msky130_fd_pr__pfet_01v8_lvt\[id\]
tran 20p @STOP@n 0 20p
let supply_w = -v(vdd)*i(vdd)
@READINGS@

* detector supply current in high mode, through its three devices on vdd
let detector_supply = abs(@m.xrx.xdet.xmip.msky130_fd_pr__pfet_01v8_lvt\[id\]) + abs(@m.xrx.xdet.xmhf.msky130_fd_pr__pfet_01v8_lvt\[id\]) + abs(@m.xrx.xdet.xmhb.msky130_fd_pr__pfet_01v8_lvt\[id\])
meas tran detector_avg avg detector_supply from=@HIGH_FROM@n to=@HIGH_TO@n
let detector_normal_ua = detector_avg*1e6
print detector_normal_ua

* array code and gain bits at the end, from the register's drivers
meas tran code2_v find v(xrx.code2) at=@END@n
meas tran code1_v find v(xrx.code1) at=@END@n
meas tran code0_v find v(xrx.code0) at=@END@n
meas tran gain1_v find v(xrx.gain1) at=@END@n
meas tran gain0_v find v(xrx.gain0) at=@END@n
let final_code = 4*(code2_v gt @VDD@/2) + 2*(code1_v gt @VDD@/2) + (code0_v gt @VDD@/2)
let final_gain = 2*(gain1_v gt @VDD@/2) + (gain0_v gt @VDD@/2)
print final_code final_gain
.endc
.end
" @F2@ [expr {$bit2*$vdd}] @F1@ [expr {$bit1*$vdd}] @F0@ [expr {$bit0*$vdd}] \
    @HALF@ [expr {[emf -50]/2}] @LO@ 2.35e9 @STOP@ [expr {$stop + 1}] @END@ $stop @READINGS@ $readings \
    @HIGH_FROM@ $high_from @HIGH_TO@ [expr {$high_from + $window}]]]

# the array must still hold the fused code, and the register low mode
set final_code [figure $output final_code]
set final_gain [figure $output final_gain]
if {$final_code != $code || $final_gain != 2} {
    puts stderr "$bench: after the mode frames the array is at code $final_code and the gain bits at $final_gain, where code $code and low mode (2) were expected"
    exit 1
}

# figures
foreach mode {high mid low} {
    set gain($mode) [figure $output gain_${mode}_db]
    set power($mode) [figure $output power_${mode}_mw]
}
puts "best_code = $code"
puts "gain_db = [format %.4f $gain(high)]"
puts "power_mw = [format %.4f $power(high)]"
puts "detector_normal_ua = [format %.4f [figure $output detector_normal_ua]]"
foreach mode {high mid low} {
    puts "gain_${mode}_db = [format %.3f $gain($mode)]"
}
puts "gain_step_mid_db = [format %.3f [expr {$gain(high) - $gain(mid)}]]"
puts "gain_step_low_db = [format %.3f [expr {$gain(high) - $gain(low)}]]"
foreach mode {high mid low} {
    puts "power_${mode}_mw = [format %.3f $power($mode)]"
}
