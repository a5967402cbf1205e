#!/usr/bin/env tclsh
# bentune twotone: input IP3 of the transistor chain in high and low modes

set bench twotone
set root [pwd]
set measure [file join $root benches measure]
source [file join $root benches command.tcl]
source [file join $measure polynomial.tcl]
source [file join $root benches model_fit.tcl]
source [file join $root benches serial_frames.tcl]
require_environment $bench
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
copy_levels

# Chain tones 2 MHz apart above the LO, at two levels 5 dB apart in each
# mode, so that the IM3 products rise 15 dB between them where the chain is
# weakly nonlinear. Low mode has 24 dB less gain, so its tones are 10 dB
# higher, where its products stand as far above the simulator's errors.
set mode_levels {high {-50 -45} low {-40 -35}}

# tank code at the corner, as the tester procedure picks it
puts stderr "$bench: $corner, searching the tank code"
set code [search_code]

# LNA alone at the tank, as the model bench reads it
foreach mode {high low} {
    set lna($mode) [lna_two_tone $code $mode]
}

# Whole channel, code on the fuse pins. High mode follows reset, and a frame
# sets low mode after its two levels. The LO and the first level get 400 ns
# to settle, each later level 150 ns and the mode change 188 ns after its
# frame's rising csb. A 500 ns window holds whole periods of every tone, LO harmonic and
# product on a 2 MHz grid.
# The run takes even 10 ps steps for the reason that the LNA's two-tone does.
lassign $chain_tones low high
set window 500
set windows {}
set amplitudes {}
set from 400
foreach mode {high low} {
    foreach level [dict get $mode_levels $mode] {
        lappend windows [list $mode $level $from]
        lappend amplitudes [list $from [emf $level]]
        set last $from
        set from [expr {$from + $window + 150}]
    }
    if {$mode eq "high"} {
        set frame_at [expr {$last + $window}]
        set from [expr {$frame_at + 260}]
    }
}
set stop [expr {$last + $window}]

# envelope of the tones: each level from 150 ns before its window, or from
# the start
set envelope "0 [lindex $amplitudes 0 1]"
set previous [lindex $amplitudes 0 1]
foreach pair [lrange $amplitudes 1 end] {
    lassign $pair window_from amplitude
    set step [expr {$window_from - 150}]
    append envelope " [expr {$step - 1}]n $previous ${step}n $amplitude"
    set previous $amplitude
}
append envelope " [expr {$stop + 10}]n $previous"

# read every tone and product at the mixer output and the IF pins
set readings "let source_ohm = 100\n"
foreach entry $windows {
    lassign $entry mode level window_from
    set tag ${mode}_[expr {$level < 0 ? "m[expr {-$level}]" : $level}]
    append readings "\n* $mode mode, $level dBm a tone\nlet window_from = ${window_from}n\nlet window_to = [expr {$window_from + $window}]n\nlet tone_emf = [emf $level]\n"
    append readings "let wave = v(rf_p) - v(rf_n)\nlet tone_hz = $low\n.include $measure/tone_amplitude.inc\nlet pin_low = tone_amp\n"
    foreach {stage expression} {mixer {v(xrx.m_p) - v(xrx.m_n)} if {v(if_p) - v(if_n)}} {
        append readings "let wave = $expression\n"
        foreach {name hz} [list fund_lo $low fund_hi $high im3_lo [expr {2*$low - $high}] im3_hi [expr {2*$high - $low}]] {
            append readings "let tone_hz = [expr {$hz - $lo_hz}]\n.include $measure/tone_amplitude.inc\nlet $name = tone_amp\n"
        }
        append readings ".include $measure/two_tone.inc\n"
        append readings "let ${stage}_iip3_$tag = iip3_dbm\nlet ${stage}_fund_$tag = (fund_lo + fund_hi)/2\n"
        append readings "let ${stage}_im3_$tag = (im3_lo + im3_hi)/2\nlet ${stage}_gain_$tag = 20*log10(fund_lo/pin_low)\n"
        append readings "print ${stage}_iip3_$tag ${stage}_fund_$tag ${stage}_im3_$tag ${stage}_gain_$tag\n"
    }
}

puts stderr "$bench: $corner, code $code on the fuse pins, chain in high and low modes"
set other [format %03b [expr {$code ^ 7}]]
set chain [simulate chain_two_tone [deck "bentune $bench: two tones through the whole channel, high then low mode\n[channel {* two tones, each its level's EMF, 100 ohm differential
venv env 0 pwl(@ENVELOPE@)
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
} [serial_frames::sources [list [list $frame_at 0 0 10 $other]]]]
.options reltol=1e-4 vntol=1e-9
.control
save v(rf_p) v(rf_n) v(xrx.m_p) v(xrx.m_n) v(if_p) v(if_n)
tran 10p @STOP@n 0 10p
@READINGS@
.endc
.end
" @F2@ [expr {(($code >> 2) & 1)*$vdd}] @F1@ [expr {(($code >> 1) & 1)*$vdd}] @F0@ [expr {($code & 1)*$vdd}] \
    @ENVELOPE@ $envelope @LOW@ $low @HIGH@ $high @LO@ $lo_hz @STOP@ [expr {$stop + 1}] @READINGS@ $readings]]

# IIP3 as the mean of a mode's two levels, and the IM3 slope between them
proc mode_figures {mode stage} {
    global chain mode_levels
    lassign [dict get $mode_levels $mode] first second
    set first_tag ${mode}_m[expr {-$first}]
    set second_tag ${mode}_m[expr {-$second}]
    set iip3 [expr {([figure $chain ${stage}_iip3_$first_tag] + [figure $chain ${stage}_iip3_$second_tag])/2}]
    set slope [expr {20*log10([figure $chain ${stage}_im3_$second_tag]/[figure $chain ${stage}_im3_$first_tag])/($second - $first)}]
    return [list $iip3 $slope [figure $chain ${stage}_gain_$first_tag]]
}

# figures
puts "best_code = $code"

# high-mode levels one by one, for the datasheet's two-tone plot
foreach level [dict get $mode_levels high] name {first second} {
    set tag high_m[expr {-$level}]
    puts "tone_${name}_dbm = [format %.2f $level]"
    puts "fund_${name}_v = [format %.6g [figure $chain if_fund_$tag]]"
    puts "im3_${name}_v = [format %.6g [figure $chain if_im3_$tag]]"
}
foreach mode {high low} suffix {"" _low} {
    lassign [mode_figures $mode if] iip3 slope gain
    lassign [mode_figures $mode mixer] mixer_iip3
    puts "lna_iip3${suffix}_dbm = [format %.3f [dict get $lna($mode) iip3_dbm]]"
    puts "lna_im3_slope$suffix = [format %.3f [dict get $lna($mode) slope]]"
    puts "mixer_iip3${suffix}_dbm = [format %.3f $mixer_iip3]"
    puts "gain${suffix}_db = [format %.3f $gain]"
    puts "iip3${suffix}_dbm = [format %.3f $iip3]"
    puts "im3_slope$suffix = [format %.3f $slope]"
}
