#!/usr/bin/env tclsh
# bentune iq: Q channel gain and I/Q balance

set bench iq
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

# The q_en frame carries the complement of the fused code, which the array
# must ignore because test_en is 0.
set other [format %03b [expr {$code ^ 7}]]

# Reset at 21 ns clears q_en, and the Q path's off current is read from
# 25 to 65 ns, over 94 LO periods, because the LO's gate currents swing the
# supply current by about 0.35 mA within each period. The q_en frame starts
# at 70 ns and its csb rises at 142 ns. The window starts 478 ns later,
# because the I/Q phase settles with a time constant of 80 to 100 ns as the
# Q path's bias comes up, and is still 0.25 to 0.45 degrees from its final
# value 300 ns after csb. The window holds one IF period, 235 LO periods
# and 236 tone periods.
set off_from 25
set off_to 65
set frame_at 70
set window_from 620
set window_to 720
set port [serial_frames::sources [list [list $frame_at 0 1 00 $other]]]

# whole channel with both paths, one tone at -50 dBm
puts stderr "$bench: $corner, code $code on the fuse pins, q_en frame at $frame_at ns, I and Q at -50 dBm"
set output [simulate iq [deck "bentune $bench: I and Q conversion gain and balance\n[channel {* one tone, 100 ohm differential
vrf_p rf_src_p 0 sin(0 @HALF@ 2360e6)
vrf_n rf_src_n 0 sin(0 -@HALF@ 2360e6)
} $port]
.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(if_q_p) v(if_q_n) v(vdd) i(vdd) i(v.xrx.vsense_q)
save v(xrx.code2) v(xrx.code1) v(xrx.code0) v(xrx.gain1) v(xrx.gain0) v(xrx.test_en) v(xrx.q_en)
tran 15p @STOP@n 0 15p
let supply_w = -v(vdd)*i(vdd)

* Q path off, after reset
meas tran q_off_a avg i(v.xrx.vsense_q) from=@OFF_FROM@n to=@OFF_TO@n
let q_off_current_ua = abs(q_off_a)*1e6

* both IF phasors over one window
let window_from = @FROM@n
let window_to = @TO@n
let tone_hz = 10e6
let wave_i = v(if_p) - v(if_n)
let wave_q = v(if_q_p) - v(if_q_n)
.include @MEASURE@/iq_balance.inc
let i_amp = iq_amp_i
let q_amp = iq_amp_q
let wave = v(rf_p) - v(rf_n)
let tone_hz = 2360e6
.include @MEASURE@/tone_amplitude.inc
let i_gain_db = 20*log10(i_amp/tone_amp)
let q_gain_db = 20*log10(q_amp/tone_amp)
let q_common = (v(if_q_p) + v(if_q_n))/2
meas tran q_startup_v avg q_common from=@FROM@n to=@TO@n
meas tran supply_iq avg supply_w from=@FROM@n to=@TO@n
let power_iq_mw = supply_iq*1000
print q_gain_db i_gain_db iq_gain_ratio iq_gain_error_db iq_phase_signed_deg iq_phase_error_deg image_rejection_db
print q_startup_v q_off_current_ua power_iq_mw

* array code and register bits at the end, from the register's drivers
meas tran code2_v find v(xrx.code2) at=@TO@n
meas tran code1_v find v(xrx.code1) at=@TO@n
meas tran code0_v find v(xrx.code0) at=@TO@n
meas tran gain1_v find v(xrx.gain1) at=@TO@n
meas tran gain0_v find v(xrx.gain0) at=@TO@n
meas tran test_en_v find v(xrx.test_en) at=@TO@n
meas tran q_en_v find v(xrx.q_en) at=@TO@n
let final_code = 4*(code2_v gt @VDD@/2) + 2*(code1_v gt @VDD@/2) + (code0_v gt @VDD@/2)
let final_gain = 2*(gain1_v gt @VDD@/2) + (gain0_v gt @VDD@/2)
let final_test_en = test_en_v gt @VDD@/2
let final_q_en = q_en_v gt @VDD@/2
print final_code final_gain final_test_en final_q_en
.endc
.end
" @F2@ [expr {$bit2*$vdd}] @F1@ [expr {$bit1*$vdd}] @F0@ [expr {$bit0*$vdd}] \
    @HALF@ [expr {[emf -50]/2}] @LO@ 2.35e9 @STOP@ [expr {$window_to + 1}] \
    @OFF_FROM@ $off_from @OFF_TO@ $off_to @FROM@ $window_from @TO@ $window_to]]

# the array must still hold the fused code, in high mode with q_en set
set final_code [figure $output final_code]
set final_gain [figure $output final_gain]
set final_test_en [figure $output final_test_en]
set final_q_en [figure $output final_q_en]
if {$final_code != $code || $final_gain != 0 || $final_test_en != 0 || $final_q_en != 1} {
    puts stderr "$bench: after the q_en frame the array is at code $final_code, the gain bits at $final_gain, test_en at $final_test_en and q_en at $final_q_en, where code $code, high mode (0), test_en 0 and q_en 1 were expected"
    exit 1
}

# figures
puts "best_code = $code"
foreach {name format} {q_gain_db %.3f i_gain_db %.3f iq_gain_ratio %.5f iq_gain_error_db %.3f iq_phase_signed_deg %.3f
    iq_phase_error_deg %.3f image_rejection_db %.2f q_startup_v %.4f q_off_current_ua %.3f power_iq_mw %.3f} {
    puts "$name = [format $format [figure $output $name]]"
}
