#!/usr/bin/env tclsh
# bentune model_modes: chain model fitted in mid and low modes

set bench model_modes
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

# block fits in each mode
# Mid and low modes close the same shunt, so one mixer fit serves both. The
# LNA is fitted in each, since low mode steers its current.
set mixer [fit_mixer mid]
set mixer_q [fit_mixer mid q]
foreach mode {mid low} {
    set lna($mode) [fit_lna $code $mode]
}

# The chain runs with q_en set, as the LNA's fit does, because the Q
# transconductor's gates load the tank differently when q_en is low.
set chain [chain_gains $code {mid low} 1]

# model against transistors in each mode
foreach mode {mid low} {
    set model [model_line $lna($mode) $mixer]
    puts stderr "$bench: $corner, $mode mode, model gain, compression and two-tone"
    lassign [model_gains $model model_gains_$mode] model_gain($mode) model_far_gain($mode)
    set p1db($mode) [model_compression $model model_sweep_$mode]
    lassign [model_two_tone $model model_two_tone_$mode $chain_levels] iip3($mode) slope($mode)
    set error_10($mode) [expr {abs($model_gain($mode) - [dict get $chain $mode gain_db])}]
    set error_100($mode) [expr {abs($model_far_gain($mode) - [dict get $chain $mode far_gain_db])}]
}

# Q gain of the model in low mode, the later window, where the Q path has
# settled since its q_en frame
# The model bench keeps to q_en low, so that the planted fault on its rows
# reruns no Q path.
set model_q [model_line $lna(low) $mixer $mixer_q]
puts stderr "$bench: $corner, low mode, model Q gain"
lassign [model_gains $model_q model_gains_q] - - model_q_gain
set chain_q_gain [dict get $chain low q_gain_db]

# figures
show best_code $code %d
show mixer_passband [dict get $mixer mixer_passband]
show mixer_pole_mhz [expr {[dict get $mixer mixer_pole]/1e6}] %.1f
show mixer_switching_ratio [dict get $mixer mixer_switching_ratio] %.4f
show mixer_p1db_v [dict get $mixer mixer_p1db_v] %.4f
show pma_pole_mhz [expr {[dict get $mixer pma_pole]/1e6}] %.1f
foreach mode {mid low} {
    show lna_a1_$mode [dict get $lna($mode) a1]
    show lna_k3_re_$mode [lindex [dict get $lna($mode) k3] 0]
    show lna_k3_im_$mode [lindex [dict get $lna($mode) k3] 1]
    show lna_iip3_${mode}_dbm [dict get $lna($mode) iip3_dbm] %.2f
    show lna_im3_slope_$mode [dict get $lna($mode) two_tone_slope] %.3f
    show lna_p1db_${mode}_dbm [emf_dbm [expr {2*[dict get $lna($mode) p1db_v]}]] %.2f
    show chain_gain_${mode}_db [dict get $chain $mode gain_db] %.3f
    show chain_gain_100_${mode}_db [dict get $chain $mode far_gain_db] %.3f
    show chain_lna_gain_$mode [dict get $chain $mode lna_gain]
    show chain_mixer_gain_$mode [dict get $chain $mode mixer_gain]
    show power_${mode}_mw [dict get $chain $mode power_mw] %.3f
    show gain_${mode}_db $model_gain($mode) %.3f
    show gain_100_${mode}_db $model_far_gain($mode) %.3f
    show gain_error_${mode}_db [expr {max($error_10($mode), $error_100($mode))}] %.3f
    show p1db_${mode}_dbm $p1db($mode) %.2f
    show im3_slope_$mode $slope($mode) %.3f
    show iip3_${mode}_dbm $iip3($mode) %.3f
}
show gain_error_modes_db [expr {max($error_10(mid), $error_100(mid), $error_10(low), $error_100(low))}] %.3f
show mixer_q_a1 [dict get $mixer_q mixer_a1]
show chain_gain_q_low_db $chain_q_gain %.3f
show gain_q_low_db $model_q_gain %.3f
show gain_error_q_db [expr {abs($model_q_gain - $chain_q_gain)}] %.3f
