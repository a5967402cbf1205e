# Chain model fit procedures

# LO, tones and IFs of the readings
set lo_hz 2350e6
set tone_hz 2360e6
set if_hz 10e6
set far_tone_hz 2450e6
set far_if_hz 100e6
set load_farad 1e-12

# Two-tone test of the model, as the transistor two-tone of the chain, its
# tones 2 MHz apart for a 500 ns window
set chain_tones {2360e6 2362e6}
set chain_levels {-50 -45}

# LNA sweep levels (available power of one tone), its two-tone levels and
# tones, and mixer sweep levels (differential tank amplitude)
# In low mode the tank swings a quarter as far, so the LNA's sweep runs on
# to +3 dBm to pass its 1 dB point, and its two-tone reads 10 dB higher,
# because at -50 dBm its IM3 lies 100 dB under the tones, where the
# solution's error bent the slope to 2.72 at ss_hot.
# The LNA's two tones are 5 MHz apart for a 200 ns window.
set lna_levels {-50 -30 -22 -16 -12 -9 -6}
set lna_levels_low {-50 -30 -22 -16 -12 -9 -6 -3 0 3}
set lna_tones {2360e6 2365e6}
set lna_two_tone_levels {high {-50 -45} mid {-50 -45} low {-40 -35}}
set mixer_levels {0.02 0.1 0.18 0.26 0.35 0.5}

# gain bits of each mode, as {low shunt gain1 gain0}
set modes {high {0 0 0 0} mid {0 1 0 1} low {1 1 1 0}}

# bench levels of a mode's low and shunt inputs
proc mode_levels {mode} {
    global modes vdd
    lassign [dict get $modes $mode] low shunt
    return [list @STEER@ [expr {$low*$vdd}] @SHUNT@ [expr {$shunt*$vdd}]]
}

# read a figure list printed as name_0, name_1 and so on
proc figures {output name count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [figure $output ${name}_$index]
    }
    return $values
}

# write the .control lines that read one tone at each level, as amplitude
# and phasor (in phase minus j quadrature, in volts)
proc tone_readings {count settle window start readings} {
    global measure
    set text ""
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index*($settle + $window) + $settle}]
        append text "let window_from = $from\nlet window_to = [expr {$from + $window}]\n"
        foreach {name expression hz} $readings {
            append text "let wave = $expression\nlet tone_hz = $hz\n.include $measure/tone_amplitude.inc\n"
            append text "let ${name}_$index = tone_amp\nlet ${name}_re_$index = 2*tone_in_phase/$window\nlet ${name}_im_$index = -2*tone_quadrature/$window\n"
            append text "print ${name}_$index ${name}_re_$index ${name}_im_$index\n"
        }
    }
    return $text
}

# phasor {re im} of one reading at one level
proc reading {output name index} {
    return [list [figure $output ${name}_re_$index] [figure $output ${name}_im_$index]]
}

# gain phasors of a sweep, output over input, as lists of real and imaginary
proc gain_phasors {output input_name output_name count} {
    global bench
    set reals {}
    set imaginaries {}
    for {set index 0} {$index < $count} {incr index} {
        if {[catch {phasor_ratio {*}[reading $output $input_name $index] {*}[reading $output $output_name $index]} gain]} {
            puts stderr "$bench: $gain"
            exit 1
        }
        lappend reals [lindex $gain 0]
        lappend imaginaries [lindex $gain 1]
    }
    return [list $reals $imaginaries]
}

# magnitude of a first-order low-pass
proc low_pass {hz pole} {
    return [expr {1/sqrt(1 + ($hz/$pole)**2)}]
}

# stop the bench on a failed fit
proc fitted {what script} {
    global bench
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$bench: $what: $message"
        exit 1
    }
}

# bench levels of a code, a mode and the q_en state
proc block_levels {code mode q_en} {
    global vdd
    return [concat [list @B0@ [expr {($code & 1)*$vdd}] @B1@ [expr {(($code >> 1) & 1)*$vdd}] \
        @B2@ [expr {(($code >> 2) & 1)*$vdd}] @QEN@ [expr {$q_en*$vdd}]] [mode_levels $mode]]
}

# deck name suffix and title words of a q_en state
proc q_state {q_en} {
    return [expr {$q_en ? [list "" "q_en high"] : [list _q_off "q_en low"]}]
}

# LNA small signal in one mode and q_en state
# Gives a dict of the tank's peak and Q, the input impedance at the tone and
# the tank's transfer from the input pins at the tone as {re im}.
proc lna_small_signal {code mode q_en} {
    global front_end corner bench tone_hz
    lassign [q_state $q_en] suffix state
    set fit {}
    puts stderr "$bench: $corner, $mode mode, $state, code $code, LNA small signal"
    set small [simulate lna_ac_$mode$suffix [deck "bentune $bench: LNA small signal, $mode mode, $state\n$front_end
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.control
save v(dp) v(dn) v(rf_p) v(rf_n) v(rf_src_p)
ac lin 481 1900meg 3100meg
let transfer = (v(dp) - v(dn))/(v(rf_p) - v(rf_n))
let tank = mag(transfer)
meas ac tank_peak max tank from=1900meg to=3100meg
meas ac tank_f0 max_at tank from=1900meg to=3100meg
let edge = tank_peak/sqrt(2)
meas ac edge_low when tank=edge rise=1
meas ac edge_high when tank=edge fall=last
let tank_q = tank_f0/(edge_high - edge_low)
let current = (v(rf_src_p) - v(rf_p))/50
let impedance = (v(rf_p) - v(rf_n))/current
let impedance_real = real(impedance)
let impedance_imag = imag(impedance)
let transfer_real = real(transfer)
let transfer_imag = imag(transfer)
meas ac zin_real find impedance_real at=@TONE@
meas ac zin_imag find impedance_imag at=@TONE@
meas ac tank_gain find tank at=@TONE@
meas ac tank_re find transfer_real at=@TONE@
meas ac tank_im find transfer_imag at=@TONE@
print tank_f0 tank_q tank_gain zin_real zin_imag tank_re tank_im
.endc
.end
" {*}[block_levels $code $mode $q_en] @TONE@ $tone_hz]]
    foreach name {tank_f0 tank_q zin_real zin_imag} {
        dict set fit $name [figure $small $name]
    }
    dict set fit tank_at_tone [list [figure $small tank_re] [figure $small tank_im]]
    if {[dict get $fit tank_f0] <= 1.91e9 || [dict get $fit tank_f0] >= 3.09e9 || [dict get $fit tank_q] <= 0} {
        puts stderr "$bench: the tank peak at [expr {[dict get $fit tank_f0]/1e6}] MHz, Q [dict get $fit tank_q], is outside the sweep"
        exit 1
    }
    return $fit
}

# LNA small signal, compression and small-signal third order in one mode
# and q_en state
# Gives a dict of the small signal above, the gain magnitude a1 and the
# relative third and fifth orders k3 and k5 as {re im}, and the 1 dB point.
proc fit_lna {code mode {q_en 1}} {
    global front_end corner bench tone_hz lna_levels lna_levels_low lna_tones
    set sweep_levels [expr {$mode eq "low" ? $lna_levels_low : $lna_levels}]
    set levels [block_levels $code $mode $q_en]
    lassign [q_state $q_en] suffix state

    # tank response, its peak and Q, the input impedance
    set fit [lna_small_signal $code $mode $q_en]

    # single-tone sweep into compression, at the tank
    # Each level settles for 25 ns, long enough for the gate bias to follow
    # the rectified current, then 25 ns holds 59 periods of the tone.
    puts stderr "$bench: $corner, $mode mode, $state, LNA sweep from [lindex $sweep_levels 0] to [lindex $sweep_levels end] dBm"
    set settle 25e-9
    set window 25e-9
    set count [llength $sweep_levels]
    set sweep [simulate lna_sweep_$mode$suffix [deck "bentune $bench: LNA single-tone sweep, $mode mode, $state\n$front_end
venv env 0 pwl(@ENVELOPE@)
brf_p rf_src_p 0 v = 0.5*v(env)*sin(2*pi*@TONE@*time)
brf_n rf_src_n 0 v = -0.5*v(env)*sin(2*pi*@TONE@*time)
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.control
save v(rf_p) v(rf_n) v(dp) v(dn)
tran 20p @STOP@ 0 20p
@READINGS@
.endc
.end
" {*}$levels @ENVELOPE@ [envelope [lmap level $sweep_levels {emf $level}] $settle $window] @TONE@ $tone_hz \
        @STOP@ [expr {$count*($settle + $window) + 1e-9}] \
        @READINGS@ [tone_readings $count $settle $window 0 [list pin {v(rf_p) - v(rf_n)} $tone_hz tank {v(dp) - v(dn)} $tone_hz]]]]
    set pins [figures $sweep pin $count]
    set tanks [figures $sweep tank $count]
    lassign [gain_phasors $sweep pin tank $count] reals imaginaries

    # small-signal third order from two tones
    set pair [lna_two_tone $code $mode $q_en]
    set k3 [dict get $pair k3]
    dict set fit two_tone_slope [dict get $pair slope]
    dict set fit iip3_dbm [dict get $pair iip3_dbm]

    # fifth order from the compression sweep, the third held
    fitted "LNA" {
        dict set fit p1db_v [one_db_input $pins $tanks]
        lassign [into_one_db $pins $tanks] fit_pins
        set last [expr {[llength $fit_pins] - 1}]
        lassign [fit_odd_fixed_third $fit_pins [lrange $reals 0 $last] [lrange $imaginaries 0 $last] $k3] a1 k5
    }
    dict set fit a1 $a1
    dict set fit k3 $k3
    dict set fit k5 $k5
    dict set fit fit_levels [llength $fit_pins]
    return $fit
}

# LNA two-tone at the tank in one mode, on even 10 ps steps
# Gives a dict of the relative third order k3 ({re im}), the IM3 slope
# between the two levels and the IIP3 that k3 sets.
# Where the step control shortens the steps on the beat's crests, the
# integration's phase error follows the 5 MHz beat and puts sidebands about
# 53 dB down on every tone, far above the IM3 products. Steps held at 10 ps,
# below what reltol 1e-4 asks for, keep them even.
proc lna_two_tone {code mode {q_en 1}} {
    global front_end corner bench lna_tones lna_two_tone_levels
    set pair_levels [dict get $lna_two_tone_levels $mode]
    set levels [block_levels $code $mode $q_en]
    lassign [q_state $q_en] suffix state
    puts stderr "$bench: $corner, $mode mode, $state, LNA two-tone at [join $pair_levels { and }] dBm each"
    set settle 100e-9
    set window 200e-9
    lassign $lna_tones low high
    set low_product [expr {2*$low - $high}]
    set high_product [expr {2*$high - $low}]
    set count [llength $pair_levels]
    set pair [simulate lna_two_tone_$mode$suffix [deck "bentune $bench: LNA two-tone, $mode mode, $state\n$front_end
venv env 0 pwl(@ENVELOPE@)
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*@LOW@*time) + sin(2*pi*@HIGH@*time))
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
.options reltol=1e-4 vntol=1e-9

.control
save v(rf_p) v(rf_n) v(dp) v(dn)
tran 10p @STOP@ 0 10p
@READINGS@
.endc
.end
" {*}$levels @ENVELOPE@ [envelope [lmap level $pair_levels {emf $level}] $settle $window] \
        @LOW@ $low @HIGH@ $high @STOP@ [expr {$count*($settle + $window) + 1e-9}] \
        @READINGS@ [tone_readings $count $settle $window 0 [list \
            pin_low {v(rf_p) - v(rf_n)} $low pin_high {v(rf_p) - v(rf_n)} $high \
            tank_low {v(dp) - v(dn)} $low tank_high {v(dp) - v(dn)} $high \
            im3_low {v(dp) - v(dn)} $low_product im3_high {v(dp) - v(dn)} $high_product]]]]

    # third order of each level, then the mean of the two
    set thirds {}
    set firsts {}
    for {set index 0} {$index < $count} {incr index} {
        fitted "LNA two-tone" {
            lassign [third_order [reading $pair pin_low $index] [reading $pair pin_high $index] \
                [reading $pair tank_low $index] [reading $pair tank_high $index] \
                [reading $pair im3_low $index] [reading $pair im3_high $index]] first third
        }
        lappend firsts $first
        lappend thirds $third
    }
    set step [expr {[lindex $pair_levels 1] - [lindex $pair_levels 0]}]
    set slope [expr {20*log10(([figure $pair im3_low_1] + [figure $pair im3_high_1])/([figure $pair im3_low_0] + [figure $pair im3_high_0]))/$step}]
    set k3 [complex_divide [complex_mean $thirds] [complex_mean $firsts]]
    set iip3 [emf_dbm [expr {2*sqrt(4.0/3/hypot([lindex $k3 0], [lindex $k3 1]))}]]
    return [dict create k3 $k3 slope $slope iip3_dbm $iip3]
}

# Two-pole band-pass from its peak and its two -3 dB points
# For |H| = G x/sqrt(1 + x^2)/sqrt(1 + y^2), x = f/fh and y = f/fl, the
# response is symmetric about f0 = sqrt(fh fl), so the -3 dB points f1 and
# f2 fix r = fh/fl through q = f2/f1 + f1/f2 = (1 + 4r + r^2)/r, and the
# peak is G/(1 + r). Gives {G fh fl}.
proc band_pass {peak low_edge high_edge} {
    foreach value [list $peak $low_edge $high_edge] {
        if {![string is double -strict $value] || $value <= 0} {
            error "band_pass: not a positive number: $value"
        }
    }
    if {$high_edge <= $low_edge} {
        error "band_pass: the upper -3 dB point $high_edge lies below the lower $low_edge"
    }
    set q [expr {$high_edge/$low_edge + $low_edge/$high_edge}]
    if {$q <= 6} {
        error "band_pass: -3 dB points too close for two real poles (q = $q)"
    }
    set ratio [expr {(($q - 4) - sqrt(($q - 4)**2 - 4))/2}]
    set centre [expr {sqrt($low_edge*$high_edge)}]
    return [list [expr {$peak*(1 + $ratio)}] [expr {$centre*sqrt($ratio)}] [expr {$centre/sqrt($ratio)}]]
}

# mixer and PMA of the I or the Q path (path i or q) in one mode: held-quad
# response, then a sweep with the LO running
# Gives a dict of the mixer's passband gain, its input high-pass and output
# pole, the PMA's pole, and the fits of both stages.
# The Q path's mixer and PMA hang on the q_bias cell's taps with q_en high,
# and the quadrature LO drives the same pins as the I path's LO does.
proc fit_mixer {mode {path i}} {
    global corner bench measure lo_source lo_q_source tone_hz lo_hz if_hz mixer_levels
    set fit {}
    set levels [mode_levels $mode]
    if {$path eq "i"} {
        set blocks {xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vss vdd vss mixer
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma cmfb vdd vss pma}
        set lo $lo_source
        set name $mode
    } elseif {$path eq "q"} {
        set blocks {xmix dp dn lo_p lo_n m_p m_n shunt vb_gm_q vbp_mix_q vb_lo_q_p vb_lo_q_n vss vdd vss mixer
xpma m_p m_n if_p if_n vcm vbn_pma_q vbp_pma_q cmfb_q vdd vss pma
xqbias q_en test_en vb_gm vbp_mix vbn_pma vbp_pma vb_gm_q vbp_mix_q vbn_pma_q vbp_pma_q vb_lo_q_p vb_lo_q_n cmfb_q vdd vss q_bias
vq_en q_en 0 @VDD@}
        set lo [string map {lo_q_ lo_} $lo_q_source]
        set name q_$mode
    } else {
        error "fit_mixer: no path '$path'"
    }
    set mixer_drive [string map [list @BLOCKS@ $blocks] {
.include @HEADER@
.include @NETLIST@
.include @WORK@/lna.spice

@BLOCKS@
xbias ibias test_en vb_lna vcas vb_gm vbp_mix vb_lo_p vb_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias

vdd vdd 0 @VDD@
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg
cif_p if_p 0 1p
cif_n if_n 0 1p
rb_lna vb_lna 0 1g
rb_cas vcas 0 1g
vshunt shunt_src 0 @SHUNT@
rshunt shunt_src shunt 100

* tank side, 50 ohm a side from the supply level of the tank
rdp dp_src dp 50
rdn dn_src dn 50
}]

    # held quad: the tank's signal reaches the mixer output at baseband,
    # through the input coupling's high-pass and the output pole
    puts stderr "$bench: $corner, $mode mode, [string toupper $path] mixer and PMA small signal"
    set poles [simulate mixer_ac_$name [deck "bentune $bench: [string toupper $path] mixer and PMA small signal, quad held, $mode mode\n$mixer_drive
vten test_en_src 0 @VDD@
rten test_en_src test_en 100
rlo_p lo_p 0 50
rlo_n lo_n 0 50
vdp dp_src 0 dc @VDD@ ac 0.5
vdn dn_src 0 dc @VDD@ ac 0.5 180

.control
save v(dp) v(dn) v(m_p) v(m_n) v(if_p) v(if_n)
ac dec 40 100k 10g
let mixer = mag((v(m_p) - v(m_n))/(v(dp) - v(dn)))
let pma = mag((v(if_p) - v(if_n))/(v(m_p) - v(m_n)))
meas ac mixer_peak max mixer from=100k to=10g
let mixer_edge = mixer_peak/sqrt(2)
meas ac mixer_low_edge when mixer=mixer_edge rise=1
meas ac mixer_high_edge when mixer=mixer_edge fall=last
meas ac pma_flat find pma at=1meg
let pma_edge = pma_flat/sqrt(2)
meas ac pma_pole when pma=pma_edge fall=1
print mixer_peak mixer_low_edge mixer_high_edge pma_flat pma_pole
.endc
.end
" {*}$levels]]
    fitted "mixer response" {
        lassign [band_pass [figure $poles mixer_peak] [figure $poles mixer_low_edge] [figure $poles mixer_high_edge]] \
            passband high_pass pole
    }
    dict set fit mixer_passband $passband
    dict set fit mixer_high_pass $high_pass
    dict set fit mixer_pole $pole
    dict set fit pma_pole [figure $poles pma_pole]

    # sweep with the LO running
    # The LO needs 220 ns before the first window for the PMA and its
    # common-mode loop to settle; each later level gets 30 ns, and a 100 ns
    # window holds one IF period, 235 LO periods and 236 tone periods. Steps
    # of 10 ps keep the LO's mixing products within 0.1 dB of their values
    # at 5 ps, where 20 ps steps lose 0.1 dB at a 10 MHz IF and 0.2 to 0.4 dB
    # at 100 MHz.
    puts stderr "$bench: $corner, $mode mode, [string toupper $path] mixer and PMA sweep from [lindex $mixer_levels 0] to [lindex $mixer_levels end] V"
    set start 220e-9
    set settle 30e-9
    set window 100e-9
    set count [llength $mixer_levels]
    set sweep [simulate mixer_sweep_$name [deck "bentune $bench: [string toupper $path] mixer and PMA single-tone sweep, LO running, $mode mode\n$mixer_drive
vten test_en 0 0
venv env 0 pwl(@ENVELOPE@)
bdp dp_src 0 v = @VDD@ + 0.5*v(env)*sin(2*pi*@TONE@*time)
bdn dn_src 0 v = @VDD@ - 0.5*v(env)*sin(2*pi*@TONE@*time)

$lo

.control
save v(dp) v(dn) v(m_p) v(m_n) v(if_p) v(if_n)
tran 10p @STOP@ 0 10p
@READINGS@
.endc
.end
" {*}$levels @ENVELOPE@ [envelope $mixer_levels $settle $window $start] @TONE@ $tone_hz @LO@ $lo_hz \
        @STOP@ [expr {$start + $count*($settle + $window) + 1e-9}] \
        @READINGS@ [tone_readings $count $settle $window $start \
            [list drive {v(dp) - v(dn)} $tone_hz mix {v(m_p) - v(m_n)} $if_hz out {v(if_p) - v(if_n)} $if_hz]]]]
    set drives [figures $sweep drive $count]
    set mixes [figures $sweep mix $count]
    set outs [figures $sweep out $count]
    lassign [gain_phasors $sweep drive mix $count] reals imaginaries
    fitted "mixer and PMA" {
        dict set fit mixer_p1db_v [one_db_input $drives $outs]
        lassign [into_one_db $drives $outs] fit_drives fit_outs
        set last [expr {[llength $fit_drives] - 1}]
        lassign [fit_odd_complex $fit_drives [lrange $reals 0 $last] [lrange $imaginaries 0 $last]] a1 a3 b3 a5 b5
        lassign [fit_odd [lrange $mixes 0 $last] $fit_outs] pma_a1 pma_a3 pma_a5
    }
    foreach name {a1 a3 b3 a5 b5} {
        dict set fit mixer_$name [set $name]
    }
    foreach name {pma_a1 pma_a3 pma_a5} {
        dict set fit $name [set $name]
    }
    dict set fit mixer_fit_levels [llength $fit_drives]

    # Held, the quad passes the whole Gm current to one side; switching, the
    # IF takes its fundamental, near 2/pi of it less what the quad's sources
    # shunt at RF. A ratio far from that is a misread reference.
    set ratio [expr {$a1/[low_pass $if_hz $pole]/$passband}]
    dict set fit mixer_switching_ratio $ratio
    if {$ratio < 0.35 || $ratio > 2/acos(-1)} {
        puts stderr "$bench: the switching gain is [format %.3f $ratio] of the held passband gain, outside 0.35 to 2/pi"
        exit 1
    }
    return $fit
}

# whole channel at the code on the fuse pins, one tone at -50 dBm at each
# IF, in one or more modes in turn
# Reset leaves high mode, and a frame sets each other mode, carrying the
# complement of the fused code, which the array must ignore. The IF gains
# settle within 0.003 dB by 250 ns after the LO starts, and a later mode
# gets 158 ns after its frame's rising csb. A window of 100 ns holds whole
# periods of both IFs, the LO and both tones. Steps are 10 ps, as in the
# mixer's sweep. Gives a dict of figures for each mode.
# With q_en 1, every mode has a frame that sets q_en, high mode's sent right
# after reset, and the Q output's gain at the near IF is read too. High
# mode's window then starts 158 ns after the frame's rising csb, where the Q
# gain is still about 0.02 dB under its settled value at tt.
proc chain_gains {code modes_run {q_en 0}} {
    global corner bench vdd tone_hz far_tone_hz lo_hz if_hz far_if_hz modes
    set window 100
    set from 250
    set frames {}
    set runs {}
    set other [format %03b [expr {$code ^ 7}]]
    set frame_at 20
    foreach mode $modes_run {
        lassign [dict get $modes $mode] low shunt gain1 gain0
        if {$mode eq "high" && [llength $frames] > 0} {
            error "chain_gains: high mode must come first"
        }
        if {$mode ne "high" || $q_en} {
            lappend frames [list $frame_at 0 $q_en $gain1$gain0 $other]
            set from [expr {max($from, $frame_at + 230)}]
        }
        lappend runs [list $mode $from $q_en]
        set frame_at [expr {$from + $window}]
        set from [expr {$from + $window}]
    }

    set stop [expr {$from + 1}]
    set port [expr {[llength $frames] ? [serial_frames::sources $frames] : ""}]
    set readings ""
    foreach run $runs {
        lassign $run name window_from with_q
        append readings "[tone_readings 1 0 [expr {$window*1e-9}] [expr {$window_from*1e-9}] \
            [list pin_$name {v(rf_p) - v(rf_n)} $tone_hz tank_$name {v(xrx.dp) - v(xrx.dn)} $tone_hz \
                mix_$name {v(xrx.m_p) - v(xrx.m_n)} $if_hz out_$name {v(if_p) - v(if_n)} $if_hz \
                far_pin_$name {v(rf_p) - v(rf_n)} $far_tone_hz far_out_$name {v(if_p) - v(if_n)} $far_if_hz \
                {*}[expr {$with_q ? [list out_q_$name {v(if_q_p) - v(if_q_n)} $if_hz] : ""}]]]"
        append readings "meas tran supply_$name avg supply_w from=${window_from}n to=[expr {$window_from + $window}]n\n"
        append readings "let power_${name}_0 = supply_$name*1000\nprint power_${name}_0\n"
    }
    set names [lmap run $runs {lindex $run 0}]
    puts stderr "$bench: $corner, [join $names {, }] windows, code $code on the fuse pins, whole channel at -50 dBm"
    set output [simulate chain_tone_[join $names _] [deck "bentune $bench: one tone at each IF through the whole channel, [join $names {, }] windows\n[channel {* one tone at each IF, 100 ohm differential
brf_p rf_src_p 0 v = @HALF@*(sin(2*pi*@TONE@*time) + sin(2*pi*@FAR@*time))
brf_n rf_src_n 0 v = -@HALF@*(sin(2*pi*@TONE@*time) + sin(2*pi*@FAR@*time))
} $port]
.control
save v(rf_p) v(rf_n) v(xrx.dp) v(xrx.dn) v(xrx.m_p) v(xrx.m_n) v(if_p) v(if_n) v(if_q_p) v(if_q_n) v(vdd) i(vdd)
tran 10p @STOP@n 0 10p
let supply_w = -v(vdd)*i(vdd)
@READINGS@
.endc
.end
" @F2@ [expr {(($code >> 2) & 1)*$vdd}] @F1@ [expr {(($code >> 1) & 1)*$vdd}] @F0@ [expr {($code & 1)*$vdd}] \
        @HALF@ [expr {[emf -50]/2}] @TONE@ $tone_hz @FAR@ $far_tone_hz @LO@ $lo_hz @STOP@ $stop @READINGS@ $readings]]
    set result {}
    foreach run $runs {
        lassign $run name window_from with_q
        set pin [figure $output pin_${name}_0]
        dict set result $name [dict create gain_db [expr {20*log10([figure $output out_${name}_0]/$pin)}] \
            far_gain_db [expr {20*log10([figure $output far_out_${name}_0]/[figure $output far_pin_${name}_0])}] \
            lna_gain [expr {[figure $output tank_${name}_0]/$pin}] \
            mixer_gain [expr {[figure $output mix_${name}_0]/[figure $output tank_${name}_0]}] \
            pma_gain [expr {[figure $output out_${name}_0]/[figure $output mix_${name}_0]}] \
            power_mw [figure $output power_${name}_0]]
        if {$with_q} {
            dict set result $name q_gain_db [expr {20*log10([figure $output out_q_${name}_0]/$pin)}]
        }
    }
    return $result
}

# .model line of the chain model from the block fits
# The Q mixer's gain comes from its own fit when one is given, and is the I
# mixer's otherwise. The Q output shares the I mixer's pole, so its gain is
# set to give the Q fit's gain at the IF.
proc model_line {lna mixer {mixer_q ""}} {
    global tone_hz lo_hz if_hz load_farad vdd
    set tank_f0 [dict get $lna tank_f0]
    set tank_q [dict get $lna tank_q]
    set tank_r 1e3
    set detune [expr {$tank_q*($tone_hz/$tank_f0 - $tank_f0/$tone_hz)}]
    set tank_at_tone [expr {$tank_r/sqrt(1 + $detune**2)}]
    set pma_pole [dict get $mixer pma_pole]
    set mixer_pole [dict get $mixer mixer_pole]
    set pma_rout [expr {1/(2*acos(-1)*$pma_pole*$load_farad)}]

    # input admittance at the tone, G + jB, as parallel R with C or L
    set tone_w [expr {2*acos(-1)*$tone_hz}]
    set zin_real [dict get $lna zin_real]
    set zin_imag [dict get $lna zin_imag]
    set zin_square [expr {$zin_real**2 + $zin_imag**2}]
    set susceptance [expr {-$zin_imag/$zin_square}]
    set cin [expr {$susceptance > 0 ? $susceptance/$tone_w : 0}]
    set inverse_lin [expr {$susceptance < 0 ? -$susceptance*$tone_w : 0}]

    lassign [dict get $lna k3] lna_k3 lna_q3
    lassign [dict get $lna k5] lna_k5 lna_q5
    set mixer_a1 [dict get $mixer mixer_a1]
    set mixer_q_a1 [expr {$mixer_q eq "" ? $mixer_a1 : [dict get $mixer_q mixer_a1]}]
    set pma_a1 [dict get $mixer pma_a1]
    set parameters [list \
        rin [expr {$zin_square/$zin_real}] cin $cin inverse_lin $inverse_lin tone_freq $tone_hz \
        lna_gm [expr {[dict get $lna a1]/$tank_at_tone}] lna_k3 $lna_k3 lna_k5 $lna_k5 lna_q3 $lna_q3 lna_q5 $lna_q5 \
        tank_f0 $tank_f0 tank_q $tank_q tank_r $tank_r lo_freq $lo_hz \
        mix_gain [expr {$mixer_a1/[low_pass $if_hz $mixer_pole]}] mix_k3 [expr {[dict get $mixer mixer_a3]/$mixer_a1}] \
        mix_k5 [expr {[dict get $mixer mixer_a5]/$mixer_a1}] mix_q3 [expr {[dict get $mixer mixer_b3]/$mixer_a1}] \
        mix_q5 [expr {[dict get $mixer mixer_b5]/$mixer_a1}] mix_pole $mixer_pole \
        mix_gain_q [expr {$mixer_q_a1/[low_pass $if_hz $mixer_pole]}] \
        pma_gain [expr {$pma_a1/[low_pass $if_hz $pma_pole]}] pma_k3 [expr {[dict get $mixer pma_a3]/$pma_a1}] \
        pma_k5 [expr {[dict get $mixer pma_a5]/$pma_a1}] pma_rout $pma_rout vcm [expr {$vdd/2}]]
    set line ".model chain_model bentune_chain"
    foreach {name value} $parameters {
        append line " $name=[format %.6g $value]"
    }
    return $line
}

# model deck around any source lines
proc model_deck {model title sources stop readings} {
    global measure bench
    return "bentune $bench: $title
nchain rf_p rf_n if_p if_n if_q_p if_q_n chain_model
$model
cif_p if_p 0 1p
cif_n if_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
$sources
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
.options reltol=1e-5 vntol=1e-9

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(if_q_p) v(if_q_n)
tran 5p $stop 0 5p
[string map [list @MEASURE@ $measure] $readings]
.endc
.end
"
}

# model gain at both IFs and the Q output's gain at the near IF, from the
# chain's two tones at -50 dBm
# A level needs about 20 ns to settle in the model, set by its tank and
# poles.
proc model_gains {model name} {
    global tone_hz far_tone_hz if_hz far_if_hz
    set settle 50e-9
    set window 100e-9
    set half [expr {[emf -50]/2}]
    set output [simulate $name [model_deck $model "one tone at each IF" \
        "brf_p rf_src_p 0 v = $half*(sin(2*pi*$tone_hz*time) + sin(2*pi*$far_tone_hz*time))
brf_n rf_src_n 0 v = -$half*(sin(2*pi*$tone_hz*time) + sin(2*pi*$far_tone_hz*time))" \
        [expr {$settle + $window + 1e-9}] \
        [tone_readings 1 $settle $window 0 [list pin {v(rf_p) - v(rf_n)} $tone_hz out {v(if_p) - v(if_n)} $if_hz \
            far_pin {v(rf_p) - v(rf_n)} $far_tone_hz far_out {v(if_p) - v(if_n)} $far_if_hz \
            out_q {v(if_q_p) - v(if_q_n)} $if_hz]]]]
    return [list [expr {20*log10([figure $output out_0]/[figure $output pin_0])}] \
        [expr {20*log10([figure $output far_out_0]/[figure $output far_pin_0])}] \
        [expr {20*log10([figure $output out_q_0]/[figure $output pin_0])}]]
}

# model single-tone sweep for its 1 dB compression point, as available power
proc model_compression {model name} {
    global tone_hz if_hz bench
    set levels {-50 -45 -40 -36 -33 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10}
    set settle 50e-9
    set window 100e-9
    set output [simulate $name [model_deck $model "single-tone sweep" \
        "venv env 0 pwl([envelope [lmap level $levels {emf $level}] $settle $window])
brf_p rf_src_p 0 v = 0.5*v(env)*sin(2*pi*$tone_hz*time)
brf_n rf_src_n 0 v = -0.5*v(env)*sin(2*pi*$tone_hz*time)" \
        [expr {[llength $levels]*($settle + $window) + 1e-9}] \
        [tone_readings [llength $levels] $settle $window 0 \
            [list pin {v(rf_p) - v(rf_n)} $tone_hz out {v(if_p) - v(if_n)} $if_hz]]]]
    set pins [figures $output pin [llength $levels]]
    set outs [figures $output out [llength $levels]]
    fitted "model" {
        set point [one_db_input $pins $outs]
    }
    return [emf_dbm [expr {2*$point}]]
}

# model two-tone at given levels, giving {iip3 slope} and writing each
# level's fundamental and IM3 when a file is named
proc model_two_tone {model name levels {table ""}} {
    global chain_tones lo_hz corner
    lassign $chain_tones low high
    set settle 50e-9
    set window 500e-9
    set readings "let source_ohm = 100\n"
    set index 0
    foreach level $levels {
        set from [expr {$index*($settle + $window) + $settle}]
        append readings "let window_from = $from\nlet window_to = [expr {$from + $window}]\nlet tone_emf = [emf $level]\n"
        append readings "let wave = v(if_p) - v(if_n)\n"
        foreach {tag hz} [list fund_lo $low fund_hi $high im3_lo [expr {2*$low - $high}] im3_hi [expr {2*$high - $low}]] {
            append readings "let tone_hz = [expr {$hz - $lo_hz}]\n.include @MEASURE@/tone_amplitude.inc\nlet $tag = tone_amp\n"
        }
        append readings ".include @MEASURE@/two_tone.inc\n"
        append readings "let iip3_$index = iip3_dbm\nlet fund_$index = (fund_lo + fund_hi)/2\nlet im3_$index = (im3_lo + im3_hi)/2\n"
        append readings "print iip3_$index fund_$index im3_$index\n"
        incr index
    }
    set output [simulate $name [model_deck $model "two tones, $name" \
        "venv env 0 pwl([envelope [lmap level $levels {emf $level}] $settle $window])
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*$low*time) + sin(2*pi*$high*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*$low*time) + sin(2*pi*$high*time))" \
        [expr {[llength $levels]*($settle + $window) + 1e-9}] $readings]]
    if {$table ne ""} {
        set handle [open $table w]
        puts $handle "# tone_dbm fund_dbv im3_dbv, chain model at $corner"
        set index 0
        foreach level $levels {
            puts $handle [format "%.2f %.3f %.3f" $level [expr {20*log10([figure $output fund_$index])}] \
                [expr {20*log10([figure $output im3_$index])}]]
            incr index
        }
        close $handle
    }
    set iip3 [expr {([figure $output iip3_0] + [figure $output iip3_1])/2}]
    set slope [expr {20*log10([figure $output im3_1]/[figure $output im3_0])/([lindex $levels 1] - [lindex $levels 0])}]
    return [list $iip3 $slope]
}

# print one figure
proc show {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
