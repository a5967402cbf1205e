#!/usr/bin/env tclsh
# bentune model: chain model fitted to the transistor blocks

set bench model
set root [pwd]
set measure [file join $root benches measure]
source [file join $root benches command.tcl]
source [file join $measure polynomial.tcl]
require_environment $bench
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set osdi [file join $root build model bentune_chain.osdi]
if {![file exists $osdi]} {
    puts stderr "$bench: no compiled model at $osdi (make model)"
    exit 1
}

# LO, tone and IF of every single-tone reading
set lo_hz 2350e6
set tone_hz 2360e6
set if_hz 10e6
set load_farad 1e-12

# Two-tone test of the model, as the transistor two-tone of the chain
set chain_tones {2360e6 2361e6}
set chain_levels {-50 -45}

# LNA sweep levels (available power of one tone) and mixer sweep levels
# (differential tank amplitude), each reaching past its 1 dB point
set lna_levels {-50 -30 -22 -16 -12 -9 -6}
set mixer_levels {0.02 0.1 0.18 0.26 0.35 0.5}

# read a figure list printed as name_0, name_1 and so on
proc figures {output name count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [figure $output ${name}_$index]
    }
    return $values
}

# write the .control lines that read one tone at each level, as amplitude
# and phasor (in phase minus j quadrature)
proc tone_readings {count settle window start readings} {
    global measure
    set text ""
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index*($settle + $window) + $settle}]
        append text "let window_from = $from\nlet window_to = [expr {$from + $window}]\n"
        foreach {name expression hz} $readings {
            append text "let wave = $expression\nlet tone_hz = $hz\n.include $measure/tone_amplitude.inc\n"
            append text "let ${name}_$index = tone_amp\nlet ${name}_re_$index = tone_in_phase\nlet ${name}_im_$index = -tone_quadrature\n"
            append text "print ${name}_$index ${name}_re_$index ${name}_im_$index\n"
        }
    }
    return $text
}

# gain phasors of a sweep, output over input, as lists of real and imaginary
proc gain_phasors {output input_name output_name count} {
    set reals {}
    set imaginaries {}
    for {set index 0} {$index < $count} {incr index} {
        set in_re [figure $output ${input_name}_re_$index]
        set in_im [figure $output ${input_name}_im_$index]
        set out_re [figure $output ${output_name}_re_$index]
        set out_im [figure $output ${output_name}_im_$index]
        if {[catch {phasor_ratio $in_re $in_im $out_re $out_im} gain]} {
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

copy_levels

# tank code at the corner
puts stderr "$bench: $corner, searching the tank code"
set code [search_code]
set bits [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
lassign $bits bit2 bit1 bit0
set code_levels [list @B0@ [expr {$bit0*$vdd}] @B1@ [expr {$bit1*$vdd}] @B2@ [expr {$bit2*$vdd}]]

# LNA small signal: tank response, its peak and Q, the input impedance
puts stderr "$bench: $corner, code $code, LNA small signal"
set small [simulate lna_ac [deck "bentune model: LNA small signal at the picked code\n$front_end
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

.control
save v(dp) v(dn) v(rf_p) v(rf_n) v(rf_src_p)
ac lin 481 1900meg 3100meg
let tank = mag((v(dp) - v(dn))/(v(rf_p) - v(rf_n)))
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
meas ac zin_real find impedance_real at=@TONE@
meas ac zin_imag find impedance_imag at=@TONE@
meas ac tank_gain find tank at=@TONE@
print tank_f0 tank_q tank_gain zin_real zin_imag
.endc
.end
" {*}$code_levels @TONE@ $tone_hz]]
set tank_f0 [figure $small tank_f0]
set tank_q [figure $small tank_q]
set zin_real [figure $small zin_real]
set zin_imag [figure $small zin_imag]
if {$tank_f0 <= 1.91e9 || $tank_f0 >= 3.09e9 || $tank_q <= 0} {
    puts stderr "$bench: the tank peak at [expr {$tank_f0/1e6}] MHz, Q $tank_q, is outside the sweep"
    exit 1
}

# LNA single-tone sweep into compression, at the tank
# Each level settles for 25 ns, long enough for the gate bias to follow the
# rectified current, then 25 ns holds 59 periods of the tone.
puts stderr "$bench: $corner, LNA sweep from [lindex $lna_levels 0] to [lindex $lna_levels end] dBm"
set settle 25e-9
set window 25e-9
set amplitudes [lmap level $lna_levels {emf $level}]
set lna [simulate lna_sweep [deck "bentune model: LNA single-tone sweep\n$front_end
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
" {*}$code_levels @ENVELOPE@ [envelope $amplitudes $settle $window] @TONE@ $tone_hz \
    @STOP@ [expr {[llength $lna_levels]*($settle + $window) + 1e-9}] \
    @READINGS@ [tone_readings [llength $lna_levels] $settle $window 0 \
        [list pin {v(rf_p) - v(rf_n)} $tone_hz tank {v(dp) - v(dn)} $tone_hz]]]]
set pins [figures $lna pin [llength $lna_levels]]
set tanks [figures $lna tank [llength $lna_levels]]
lassign [gain_phasors $lna pin tank [llength $lna_levels]] lna_reals lna_imaginaries
if {[catch {
    set lna_p1db_v [one_db_input $pins $tanks]
    lassign [into_one_db $pins $tanks] fit_pins fit_tanks
    set count [llength $fit_pins]
    lassign [fit_odd_complex $fit_pins [lrange $lna_reals 0 [expr {$count - 1}]] \
        [lrange $lna_imaginaries 0 [expr {$count - 1}]]] lna_a1 lna_a3 lna_b3 lna_a5 lna_b5
} message]} {
    puts stderr "$bench: LNA: $message"
    exit 1
}

# mixer and PMA small signal, quad held in its test-mode state
# Held, the quad passes the tank signal to the mixer output at baseband, so
# the output pole of the mixer and the closed-loop pole of the PMA are read
# in one sweep.
set mixer_drive {
.include @HEADER@
.include @NETLIST@
.include @WORK@/lna.spice

xmix dp dn lo_p lo_n m_p m_n shunt vb_gm vbp_mix vb_lo_p vb_lo_n vdd vss mixer
xpma m_p m_n if_p if_n vcm vbn_pma vbp_pma vdd vss pma
xbias ibias test_en vb_lna vcas vb_gm vbp_mix vb_lo_p vb_lo_n vbn_pma vbp_pma vcm vb_det vdd vss bias

vdd vdd 0 @VDD@
vss vss 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg
cif_p if_p 0 1p
cif_n if_n 0 1p
cb_lna vb_lna 0 2p
cb_cas vcas 0 2p
vshunt shunt_src 0 @SHUNT@
rshunt shunt_src shunt 100

* tank side, 50 ohm a side from the supply level of the tank
rdp dp_src dp 50
rdn dn_src dn 50
}
puts stderr "$bench: $corner, mixer and PMA small signal"
set poles [simulate mixer_ac [deck "bentune model: mixer and PMA small signal, quad held\n$mixer_drive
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
meas ac mixer_flat find mixer at=1meg
meas ac pma_flat find pma at=1meg
let mixer_edge = mixer_flat/sqrt(2)
let pma_edge = pma_flat/sqrt(2)
meas ac mixer_pole when mixer=mixer_edge fall=1
meas ac pma_pole when pma=pma_edge fall=1
print mixer_pole pma_pole
.endc
.end
"]]
set mixer_pole [figure $poles mixer_pole]
set pma_pole [figure $poles pma_pole]

# mixer and PMA single-tone sweep with the LO running
# The LO needs 250 ns before the first window for the PMA and its common-mode
# loop to settle; each later level gets 30 ns, and a 100 ns window holds one
# IF period, 235 LO periods and 236 tone periods.
puts stderr "$bench: $corner, mixer and PMA sweep from [lindex $mixer_levels 0] to [lindex $mixer_levels end] V"
set start 220e-9
set settle 30e-9
set window 100e-9
set mixer [simulate mixer_sweep [deck "bentune model: mixer and PMA single-tone sweep, LO running\n$mixer_drive
vten test_en 0 0
venv env 0 pwl(@ENVELOPE@)
bdp dp_src 0 v = @VDD@ + 0.5*v(env)*sin(2*pi*@TONE@*time)
bdn dn_src 0 v = @VDD@ - 0.5*v(env)*sin(2*pi*@TONE@*time)

$lo_source

.control
save v(dp) v(dn) v(m_p) v(m_n) v(if_p) v(if_n)
tran 20p @STOP@ 0 20p
@READINGS@
.endc
.end
" @ENVELOPE@ [envelope $mixer_levels $settle $window $start] @TONE@ $tone_hz @LO@ $lo_hz \
    @STOP@ [expr {$start + [llength $mixer_levels]*($settle + $window) + 1e-9}] \
    @READINGS@ [tone_readings [llength $mixer_levels] $settle $window $start \
        [list drive {v(dp) - v(dn)} $tone_hz mix {v(m_p) - v(m_n)} $if_hz out {v(if_p) - v(if_n)} $if_hz]]]]
set drives [figures $mixer drive [llength $mixer_levels]]
set mixes [figures $mixer mix [llength $mixer_levels]]
set outs [figures $mixer out [llength $mixer_levels]]
lassign [gain_phasors $mixer drive mix [llength $mixer_levels]] mixer_reals mixer_imaginaries
if {[catch {
    set mixer_p1db_v [one_db_input $drives $outs]
    lassign [into_one_db $drives $outs] fit_drives fit_outs
    set last [expr {[llength $fit_drives] - 1}]
    lassign [fit_odd_complex $fit_drives [lrange $mixer_reals 0 $last] [lrange $mixer_imaginaries 0 $last]] \
        mixer_a1 mixer_a3 mixer_b3 mixer_a5 mixer_b5
    lassign [fit_odd [lrange $mixes 0 $last] $fit_outs] pma_a1 pma_a3 pma_a5
} message]} {
    puts stderr "$bench: mixer and PMA: $message"
    exit 1
}

# whole channel at the same code, one tone at -50 dBm
# The IF gain settles within 0.003 dB by 250 ns after the LO starts.
puts stderr "$bench: $corner, code $code on the fuse pins, whole channel at -50 dBm"
set start 250e-9
set window 100e-9
set chain [simulate chain_tone [deck "bentune model: one tone through the whole channel\n[channel {* one tone, 100 ohm differential
vrf_p rf_src_p 0 sin(0 @HALF@ @TONE@)
vrf_n rf_src_n 0 sin(0 -@HALF@ @TONE@)
}]
.control
save v(rf_p) v(rf_n) v(xrx.dp) v(xrx.dn) v(xrx.m_p) v(xrx.m_n) v(if_p) v(if_n)
tran 20p @STOP@ 0 20p
@READINGS@
.endc
.end
" @F2@ [expr {$bit2*$vdd}] @F1@ [expr {$bit1*$vdd}] @F0@ [expr {$bit0*$vdd}] \
    @HALF@ [expr {[emf -50]/2}] @TONE@ $tone_hz @LO@ $lo_hz @STOP@ [expr {$start + $window + 1e-9}] \
    @READINGS@ [tone_readings 1 0 $window $start \
        [list pin {v(rf_p) - v(rf_n)} $tone_hz tank {v(xrx.dp) - v(xrx.dn)} $tone_hz \
            mix {v(xrx.m_p) - v(xrx.m_n)} $if_hz out {v(if_p) - v(if_n)} $if_hz]]]]
set chain_pin [figure $chain pin_0]
set chain_gain_db [expr {20*log10([figure $chain out_0]/$chain_pin)}]
set chain_lna_gain [expr {[figure $chain tank_0]/$chain_pin}]
set chain_mixer_gain [expr {[figure $chain mix_0]/[figure $chain tank_0]}]
set chain_pma_gain [expr {[figure $chain out_0]/[figure $chain mix_0]}]

# model parameters from the block fits
set w0 [expr {2*acos(-1)*$tank_f0}]
set tank_r 1e3
set detune [expr {$tank_q*($tone_hz/$tank_f0 - $tank_f0/$tone_hz)}]
set tank_at_tone [expr {$tank_r/sqrt(1 + $detune**2)}]
set pma_rout [expr {1/(2*acos(-1)*$pma_pole*$load_farad)}]
# input admittance at the tone, G + jB, as parallel R with C or L
set tone_w [expr {2*acos(-1)*$tone_hz}]
set zin_square [expr {$zin_real**2 + $zin_imag**2}]
set susceptance [expr {-$zin_imag/$zin_square}]
set cin [expr {$susceptance > 0 ? $susceptance/$tone_w : 0}]
set inverse_lin [expr {$susceptance < 0 ? -$susceptance*$tone_w : 0}]
set parameters [list \
    rin [expr {$zin_square/$zin_real}] cin $cin inverse_lin $inverse_lin tone_freq $tone_hz \
    lna_gm [expr {$lna_a1/$tank_at_tone}] lna_k3 [expr {$lna_a3/$lna_a1}] lna_k5 [expr {$lna_a5/$lna_a1}] \
    lna_q3 [expr {$lna_b3/$lna_a1}] lna_q5 [expr {$lna_b5/$lna_a1}] \
    tank_f0 $tank_f0 tank_q $tank_q tank_r $tank_r lo_freq $lo_hz \
    mix_gain [expr {$mixer_a1/[low_pass $if_hz $mixer_pole]}] mix_k3 [expr {$mixer_a3/$mixer_a1}] \
    mix_k5 [expr {$mixer_a5/$mixer_a1}] mix_q3 [expr {$mixer_b3/$mixer_a1}] mix_q5 [expr {$mixer_b5/$mixer_a1}] \
    mix_pole $mixer_pole \
    pma_gain [expr {$pma_a1/[low_pass $if_hz $pma_pole]}] pma_k3 [expr {$pma_a3/$pma_a1}] \
    pma_k5 [expr {$pma_a5/$pma_a1}] pma_rout $pma_rout vcm [expr {$vdd/2}]]
set model_line ".model chain_model bentune_chain"
foreach {name value} $parameters {
    append model_line " $name=[format %.6g $value]"
}

# model deck around any source lines
proc model_deck {title sources stop readings} {
    global model_line measure
    return "bentune model: $title
nchain rf_p rf_n if_p if_n chain_model
$model_line
cif_p if_p 0 1p
cif_n if_n 0 1p
$sources
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50
.options reltol=1e-5 vntol=1e-9

.control
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p $stop 0 5p
[string map [list @MEASURE@ $measure] $readings]
.endc
.end
"
}

# model gain at -50 dBm and its compression
# A level needs about 20 ns to settle in the model, set by its tank and poles.
puts stderr "$bench: $corner, model gain and compression"
set model_levels {-50 -45 -40 -36 -33 -30 -28 -26 -24 -22 -20 -18}
set settle 50e-9
set window 100e-9
set sweep [simulate model_sweep [model_deck "single-tone sweep" \
    "venv env 0 pwl([envelope [lmap level $model_levels {emf $level}] $settle $window])
brf_p rf_src_p 0 v = 0.5*v(env)*sin(2*pi*$tone_hz*time)
brf_n rf_src_n 0 v = -0.5*v(env)*sin(2*pi*$tone_hz*time)" \
    [expr {[llength $model_levels]*($settle + $window) + 1e-9}] \
    [tone_readings [llength $model_levels] $settle $window 0 \
        [list pin {v(rf_p) - v(rf_n)} $tone_hz out {v(if_p) - v(if_n)} $if_hz]]]]
set model_pins [figures $sweep pin [llength $model_levels]]
set model_outs [figures $sweep out [llength $model_levels]]
set model_gain_db [expr {20*log10([lindex $model_outs 0]/[lindex $model_pins 0])}]
if {[catch {set model_p1db_v [one_db_input $model_pins $model_outs]} message]} {
    puts stderr "$bench: model: $message"
    exit 1
}
# compression point as available power, from the pin amplitude of a match
set model_p1db_dbm [emf_dbm [expr {2*$model_p1db_v}]]

# model two-tone at the chain's levels, then a level sweep for the datasheet
proc two_tone {name levels} {
    global chain_tones lo_hz measure
    lassign $chain_tones low high
    set settle 50e-9
    set window 1e-6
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
    return [simulate $name [model_deck "two tones, $name" \
        "venv env 0 pwl([envelope [lmap level $levels {emf $level}] $settle $window])
brf_p rf_src_p 0 v = 0.5*v(env)*(sin(2*pi*$low*time) + sin(2*pi*$high*time))
brf_n rf_src_n 0 v = -0.5*v(env)*(sin(2*pi*$low*time) + sin(2*pi*$high*time))" \
        [expr {[llength $levels]*($settle + $window) + 1e-9}] $readings]]
}
puts stderr "$bench: $corner, model two-tone at [join $chain_levels { and }] dBm each"
set pair [two_tone model_two_tone $chain_levels]
set model_iip3 [expr {([figure $pair iip3_0] + [figure $pair iip3_1])/2}]
set model_slope [expr {20*log10([figure $pair im3_1]/[figure $pair im3_0])/([lindex $chain_levels 1] - [lindex $chain_levels 0])}]

set plot_levels {-60 -50 -40 -32 -24}
puts stderr "$bench: $corner, model two-tone from [lindex $plot_levels 0] to [lindex $plot_levels end] dBm"
set levels_run [two_tone model_two_tone_sweep $plot_levels]
set handle [open [file join $work two_tone.dat] w]
puts $handle "# tone_dbm fund_dbv im3_dbv, chain model at $corner"
set index 0
foreach level $plot_levels {
    puts $handle [format "%.2f %.3f %.3f" $level [expr {20*log10([figure $levels_run fund_$index])}] \
        [expr {20*log10([figure $levels_run im3_$index])}]]
    incr index
}
close $handle

# model gain against IF, small tones together in one run
# The window of 1 us holds whole periods of every tone on a 1 MHz grid.
set if_list {1e6 2e6 5e6 10e6 20e6 50e6 100e6 200e6}
puts stderr "$bench: $corner, model gain against IF"
set sources "brf_p rf_src_p 0 v = 0.5*[emf -60]*("
set terms {}
foreach hz $if_list {
    lappend terms "sin(2*pi*[expr {$lo_hz + $hz}]*time)"
}
append sources "[join $terms { + }])\nbrf_n rf_src_n 0 v = -0.5*[emf -60]*([join $terms { + }])"
set readings "let window_from = 50n\nlet window_to = 1.05u\n"
set index 0
foreach hz $if_list {
    append readings "let wave = v(rf_p) - v(rf_n)\nlet tone_hz = [expr {$lo_hz + $hz}]\n.include @MEASURE@/tone_amplitude.inc\nlet pin_$index = tone_amp\n"
    append readings "let wave = v(if_p) - v(if_n)\nlet tone_hz = $hz\n.include @MEASURE@/tone_amplitude.inc\nlet out_$index = tone_amp\nprint pin_$index out_$index\n"
    incr index
}
set response [simulate model_if_response [model_deck "gain against IF" $sources 1.051e-6 $readings]]
set handle [open [file join $work if_response.dat] w]
puts $handle "# if_mhz gain_db, chain model at $corner"
set index 0
foreach hz $if_list {
    puts $handle [format "%g %.3f" [expr {$hz/1e6}] [expr {20*log10([figure $response out_$index]/[figure $response pin_$index])}]]
    incr index
}
close $handle

# figures
proc show {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
show best_code $code %d
show tank_f0_mhz [expr {$tank_f0/1e6}] %.1f
show tank_q $tank_q %.3f
show zin_real_ohm $zin_real %.2f
show zin_imag_ohm $zin_imag %.2f
show lna_a1 $lna_a1
show lna_a3 $lna_a3
show lna_b3 $lna_b3
show lna_a5 $lna_a5
show lna_b5 $lna_b5
show lna_p1db_dbm [emf_dbm [expr {2*$lna_p1db_v}]] %.2f
show lna_fit_levels [llength $fit_pins] %d
show mixer_a1 $mixer_a1
show mixer_a3 $mixer_a3
show mixer_b3 $mixer_b3
show mixer_a5 $mixer_a5
show mixer_b5 $mixer_b5
show mixer_p1db_v $mixer_p1db_v %.4f
show mixer_fit_levels [llength $fit_drives] %d
show mixer_pole_mhz [expr {$mixer_pole/1e6}] %.1f
show pma_a1 $pma_a1
show pma_a3 $pma_a3
show pma_a5 $pma_a5
show pma_pole_mhz [expr {$pma_pole/1e6}] %.1f
show chain_lna_gain $chain_lna_gain
show chain_mixer_gain $chain_mixer_gain
show chain_pma_gain $chain_pma_gain
show chain_gain_db $chain_gain_db %.3f
show gain_db $model_gain_db %.3f
show gain_error_db [expr {abs($model_gain_db - $chain_gain_db)}] %.3f
show p1db_dbm $model_p1db_dbm %.2f
show im3_slope $model_slope %.3f
show iip3_dbm $model_iip3 %.3f
