#!/usr/bin/env tclsh
# bentune model: chain model fitted to the transistor blocks

set bench model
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
if {![file exists [file join $root build model bentune_chain.osdi]]} {
    puts stderr "$bench: no compiled model (make model)"
    exit 1
}
copy_levels

# tank code at the corner, as the tester procedure picks it
puts stderr "$bench: $corner, searching the tank code"
set code [search_code]

# block fits in high mode, the LNA with q_en low as every row of this
# bench is taken
set lna [fit_lna $code high 0]
set mixer [fit_mixer high]

# transistor chain with q_en low
set chain [dict get [chain_gains $code high 0] high]
set model [model_line $lna $mixer]

# model gain at both IFs, its compression and its two-tone
puts stderr "$bench: $corner, model gain, compression and two-tone"
lassign [model_gains $model model_gains] model_gain_db model_far_gain_db
set model_p1db_dbm [model_compression $model model_sweep]
lassign [model_two_tone $model model_two_tone $chain_levels] model_iip3 model_slope

# model two-tone over a wider range, for the datasheet
set plot_levels {-60 -50 -40 -32 -24}
puts stderr "$bench: $corner, model two-tone from [lindex $plot_levels 0] to [lindex $plot_levels end] dBm"
model_two_tone $model model_two_tone_sweep $plot_levels [file join $work two_tone.dat]

# model gain against IF, small tones together in one run
# The window of 1 us holds whole periods of every tone on a 1 MHz grid.
set if_list {1e6 2e6 5e6 10e6 20e6 50e6 100e6 200e6}
puts stderr "$bench: $corner, model gain against IF"
set terms [lmap hz $if_list {format "sin(2*pi*%s*time)" [expr {$lo_hz + $hz}]}]
set sources "brf_p rf_src_p 0 v = 0.5*[emf -60]*([join $terms { + }])\nbrf_n rf_src_n 0 v = -0.5*[emf -60]*([join $terms { + }])"
set readings "let window_from = 50n\nlet window_to = 1.05u\n"
set index 0
foreach hz $if_list {
    append readings "let wave = v(rf_p) - v(rf_n)\nlet tone_hz = [expr {$lo_hz + $hz}]\n.include @MEASURE@/tone_amplitude.inc\nlet pin_$index = tone_amp\n"
    append readings "let wave = v(if_p) - v(if_n)\nlet tone_hz = $hz\n.include @MEASURE@/tone_amplitude.inc\nlet out_$index = tone_amp\nprint pin_$index out_$index\n"
    incr index
}
set response [simulate model_if_response [model_deck $model "gain against IF" $sources 1.051e-6 $readings]]
set handle [open [file join $work if_response.dat] w]
puts $handle "# if_mhz gain_db, chain model at $corner"
set index 0
foreach hz $if_list {
    puts $handle [format "%g %.3f" [expr {$hz/1e6}] [expr {20*log10([figure $response out_$index]/[figure $response pin_$index])}]]
    incr index
}
close $handle

# figures
set error_10 [expr {abs($model_gain_db - [dict get $chain gain_db])}]
set error_100 [expr {abs($model_far_gain_db - [dict get $chain far_gain_db])}]
show best_code $code %d
show tank_f0_mhz [expr {[dict get $lna tank_f0]/1e6}] %.1f
show tank_q [dict get $lna tank_q] %.3f
show zin_real_ohm [dict get $lna zin_real] %.2f
show zin_imag_ohm [dict get $lna zin_imag] %.2f
show lna_a1 [dict get $lna a1]
show lna_k3_re [lindex [dict get $lna k3] 0]
show lna_k3_im [lindex [dict get $lna k3] 1]
show lna_k5_re [lindex [dict get $lna k5] 0]
show lna_k5_im [lindex [dict get $lna k5] 1]
show lna_iip3_dbm [dict get $lna iip3_dbm] %.2f
show lna_im3_slope [dict get $lna two_tone_slope] %.3f
show lna_p1db_dbm [emf_dbm [expr {2*[dict get $lna p1db_v]}]] %.2f
show lna_fit_levels [dict get $lna fit_levels] %d
foreach name {a1 a3 b3 a5 b5} {
    show mixer_$name [dict get $mixer mixer_$name]
}
show mixer_p1db_v [dict get $mixer mixer_p1db_v] %.4f
show mixer_fit_levels [dict get $mixer mixer_fit_levels] %d
show mixer_passband [dict get $mixer mixer_passband]
show mixer_high_pass_mhz [expr {[dict get $mixer mixer_high_pass]/1e6}] %.2f
show mixer_pole_mhz [expr {[dict get $mixer mixer_pole]/1e6}] %.1f
show mixer_switching_ratio [dict get $mixer mixer_switching_ratio] %.4f
foreach name {pma_a1 pma_a3 pma_a5} {
    show $name [dict get $mixer $name]
}
show pma_pole_mhz [expr {[dict get $mixer pma_pole]/1e6}] %.1f
show chain_lna_gain [dict get $chain lna_gain]
show chain_mixer_gain [dict get $chain mixer_gain]
show chain_pma_gain [dict get $chain pma_gain]
show chain_gain_db [dict get $chain gain_db] %.3f
show chain_gain_100_db [dict get $chain far_gain_db] %.3f
show gain_db $model_gain_db %.3f
show gain_100_db $model_far_gain_db %.3f
show gain_error_10_db $error_10 %.3f
show gain_error_100_db $error_100 %.3f
show gain_error_db [expr {max($error_10, $error_100)}] %.3f
show p1db_dbm $model_p1db_dbm %.2f
show im3_slope $model_slope %.3f
show iip3_dbm $model_iip3 %.3f
