#!/usr/bin/env tclsh
# bentune twotone: input IP3 of the transistor chain

set bench twotone
set root [pwd]
set measure [file join $root benches measure]
source [file join $root benches command.tcl]
require_environment $bench
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)

# Chain tones 1 MHz apart above the LO, at two levels 5 dB apart, so that the
# IM3 products rise 15 dB between them where the chain is weakly nonlinear.
set lo_hz 2350e6
set chain_tones {2360e6 2361e6}
set chain_levels {-50 -45}

# The LNA alone is read 10 dB higher, where its IM3 products stand clear of
# the simulator's tolerances, with tones 5 MHz apart for a 200 ns window.
set lna_tones {2360e6 2365e6}
set lna_levels {-40 -35}

# write the .control lines that read every tone at each stage, level by level
proc readings {levels tones settle window stages} {
    global measure
    lassign $tones low high
    set text "let source_ohm = 100\n"
    set index 0
    foreach level $levels {
        set from [expr {$index*($settle + $window) + $settle}]
        append text "\n* level $index, $level dBm a tone\n"
        append text "let window_from = $from\nlet window_to = [expr {$from + $window}]\nlet tone_emf = [emf $level]\n"
        append text "let wave = v(rf_p) - v(rf_n)\nlet tone_hz = $low\n.include $measure/tone_amplitude.inc\nlet pin_low = tone_amp\n"
        foreach {stage expression offset} $stages {
            append text "let wave = $expression\n"
            foreach {name hz} [list fund_lo $low fund_hi $high im3_lo [expr {2*$low - $high}] im3_hi [expr {2*$high - $low}]] {
                append text "let tone_hz = [expr {$hz - $offset}]\n.include $measure/tone_amplitude.inc\nlet $name = tone_amp\n"
            }
            append text ".include $measure/two_tone.inc\n"
            append text "let ${stage}_iip3_$index = iip3_dbm\nlet ${stage}_fund_$index = (fund_lo + fund_hi)/2\n"
            append text "let ${stage}_im3_$index = (im3_lo + im3_hi)/2\nlet ${stage}_gain_$index = 20*log10(fund_lo/pin_low)\n"
            append text "print ${stage}_iip3_$index ${stage}_fund_$index ${stage}_im3_$index ${stage}_gain_$index\n"
        }
        append text "let tone_dbm_$index = tone_dbm\nprint tone_dbm_$index\n"
        incr index
    }
    return $text
}

# find the code with the highest tank gain at 2350 MHz
puts stderr "twotone: $corner, searching the tank code"
copy_levels
set code [search_code]
set bits [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
lassign $bits bit2 bit1 bit0

# LNA alone, at the tank
# The tank's RF products need tight tolerances: at the default reltol of
# 1e-3 each node carries about a microvolt of error, as large as the IM3.
puts stderr "twotone: $corner, code $code, LNA alone at [join $lna_levels { and }] dBm each"
set settle 100e-9
set window 200e-9
lassign $lna_tones low high
set lna [simulate lna_two_tone [deck "bentune twotone: two tones through the LNA\n$front_end
venv env 0 pwl(@ENVELOPE@)
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
.options reltol=1e-5 vntol=1e-9

.control
save v(rf_p) v(rf_n) v(dp) v(dn)
tran 20p @STOP@ 0 20p
@READINGS@
.endc
.end
" @B0@ [expr {$bit0*$vdd}] @B1@ [expr {$bit1*$vdd}] @B2@ [expr {$bit2*$vdd}] \
    @ENVELOPE@ [envelope [lmap level $lna_levels {emf $level}] $settle $window] @LOW@ $low @HIGH@ $high \
    @STOP@ [expr {[llength $lna_levels]*($settle + $window)}] \
    @READINGS@ [readings $lna_levels $lna_tones $settle $window {tank {v(dp) - v(dn)} 0}]]]

# whole channel, code on the fuse pins and no frame after reset
# Each level gets 400 ns to settle from the level step (or from the start,
# where the LO edges first reach the mixer), then a 1 us window that holds a
# whole number of periods of every tone, LO harmonic and product.
puts stderr "twotone: $corner, code $code on the fuse pins, chain at [join $chain_levels { and }] dBm each"
set settle 400e-9
set window 1e-6
lassign $chain_tones low high
set chain [simulate chain_two_tone [deck "bentune twotone: two tones through the whole channel\n[channel {* two tones, each its level's EMF, 100 ohm differential
venv env 0 pwl(@ENVELOPE@)
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
}]
.control
save v(rf_p) v(rf_n) v(xrx.m_p) v(xrx.m_n) v(if_p) v(if_n)
tran 20p @STOP@ 0 20p
@READINGS@
.endc
.end
" @F2@ [expr {$bit2*$vdd}] @F1@ [expr {$bit1*$vdd}] @F0@ [expr {$bit0*$vdd}] \
    @ENVELOPE@ [envelope [lmap level $chain_levels {emf $level}] $settle $window] @LOW@ $low @HIGH@ $high @LO@ $lo_hz \
    @STOP@ [expr {[llength $chain_levels]*($settle + $window)}] \
    @READINGS@ [readings $chain_levels $chain_tones $settle $window \
        [list mixer {v(xrx.m_p) - v(xrx.m_n)} $lo_hz if {v(if_p) - v(if_n)} $lo_hz]]]]

# slope of the IM3 products against the tones, per dB of input
proc slope {output stage} {
    set step [expr {[figure $output tone_dbm_1] - [figure $output tone_dbm_0]}]
    return [expr {20*log10([figure $output ${stage}_im3_1]/[figure $output ${stage}_im3_0])/$step}]
}
proc mean {output name} {
    return [expr {([figure $output ${name}_0] + [figure $output ${name}_1])/2}]
}

puts "best_code = $code"
puts "lna_iip3_dbm = [format %.3f [mean $lna tank_iip3]]"
puts "lna_im3_slope = [format %.3f [slope $lna tank]]"
puts "lna_gain_db = [format %.3f [figure $lna tank_gain_0]]"
puts "mixer_iip3_dbm = [format %.3f [mean $chain mixer_iip3]]"
foreach index {0 1} tag {low high} {
    puts "tone_${tag}_dbm = [format %.2f [figure $chain tone_dbm_$index]]"
    puts "fund_${tag}_v = [format %.5g [figure $chain if_fund_$index]]"
    puts "im3_${tag}_v = [format %.5g [figure $chain if_im3_$index]]"
    puts "iip3_${tag}_dbm = [format %.3f [figure $chain if_iip3_$index]]"
}
puts "im3_slope = [format %.3f [slope $chain if]]"
puts "gain_db = [format %.3f [figure $chain if_gain_0]]"
puts "iip3_dbm = [format %.3f [mean $chain if_iip3]]"
