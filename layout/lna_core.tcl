# LNA core layout

# size the device rows as in the schematic (um)
set finger_l 0.15
set finger_w 5.0          ;# 150/30 for M1 and 25/5, 75/15, 75/15 for M2a, M2b, M2c
set m1_fingers 30
set dummy_fingers 2       ;# two per row end, all terminals on vss

# M2a (a), M2b (b) and M2c (c) interleaved in one row of 35 fingers, the
# inner end first. Fingers 2k and 2k+1 share a drain strip, so they pair as
# c with c (drain on vdd) and b with b or a (drain on the tank). The kit
# contacts even fingers below the row and odd fingers above it, so every a
# sits on an odd finger. The centroids of a, b and c lie within 0.07 um of
# the row centre.
set m2_pattern ccbbccbabbccbabbccbabaccbaccbbccbbc
set m2_fingers [string length $m2_pattern]

# follow the generator's row at l 0.15
set pitch 0.48            ;# finger pitch of the generator
set end_diff 0.145        ;# diffusion beyond the outer strip centre
set strip_half 0.13       ;# via1 over a 0.23 um strip needs 0.26 um of metal1
set pad_lo 2.66           ;# gate contact pads of the generator, from the row centre
set bar_hi 2.99           ;# gate bar above the pads, 0.33 um tall for via1 enclosure
set pad_half 0.16         ;# metal1 over one gate pad, for via1 enclosure

# space the taps, dummies and gate rails
set tap_w 0.17            ;# one licon wide
set tap_metal 0.03        ;# metal1 past the tap contact
set tap_lo 3.24           ;# tap contact edge from the row centre, clear of the gate bar
set tap_gap 0.3           ;# dummy diffusion to tap contact
set dummy_gap 0.6         ;# room for the gate via and the rail between device and dummy
set rail_gap 0.2          ;# device diffusion to gate rail
set rail_w 0.6
set row_pitch 7.15        ;# M1 row centre to M2 row centre, for two gate lines below M2

# place the gate lines of M2 (from the M2 row centre)
set line_lo 3.17          ;# c line in metal1, and the b line above the row in metal2
set line_hi 3.47
set c_rail_w 0.25         ;# c rail in metal1 beside the b rail in metal2
set axis_tap_hi 2.9       ;# the axis tap stops below the c line, which crosses the axis
set top_tap_lo 3.75       ;# tap row above the M2 gate lines
set exit_half 0.15        ;# stubs of vcas, gate_b and gate_c on the axis

# size the straps over the fingers
set strap_hi 2.45         ;# inside the 2.5 um strips
set strap_mid 0.2         ;# half gap between the source and drain straps
set vdd_strap_hi 1.15     ;# M2c drains between the source strap and the tank strap
set dp_strap_lo 1.45      ;# short tank strap keeps the tank capacitance low
set xp_half 4.0           ;# metal3 plate from the M1 drains to the M2 sources
set strap_over 0.16       ;# past the outer strip centre, for via1 enclosure
set via_inset 0.03        ;# via areas inside the straps
set stub_w 0.6            ;# metal4 stubs of dp, dn and vdd
set vdd_offset 2.0        ;# vdd stub inside the dp stub

# size Cex as in the schematic
set cex_side 12.2
set cex_gap 0.1           ;# MIM bottom plate beyond the tap ring
set cex_half [expr {($cex_side + 1.86) / 2}] ;# bottom plate half width drawn by the generator

# check the M2 pattern against the schematic's sizes and the shared drains
foreach {device count} {a 5 b 15 c 15} {
    if {[llength [lsearch -all [split $m2_pattern ""] $device]] != $count} {
        error "the M2 pattern must hold $count fingers of $device"
    }
}
for {set finger 0} {$finger + 1 < $m2_fingers} {incr finger 2} {
    set pair [string range $m2_pattern $finger [expr {$finger + 1}]]
    if {[regexp {c[ab]|[ab]c} $pair]} {
        error "fingers $finger and [expr {$finger + 1}] cannot share a drain strip as $pair"
    }
}
foreach finger [lsearch -all [split $m2_pattern ""] a] {
    if {$finger % 2 == 0} {
        error "M2a finger $finger has its gate contact below the row, where vcas does not run"
    }
}

# round to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# set the box in um
proc rect {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# paint on the n half (x > 0) and its mirror image on the p half
proc both {layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    paint $layer
    rect [expr {-$x2}] $y1 [expr {-$x1}] $y2
    paint $layer
}

# draw a substrate tap strip on vss with metal1 over it
proc tap {x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    sky130::subconn_draw
    rect $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

# find the half width of a row's diffusion
proc row_half {fingers} {
    return [expr {$fingers * $::pitch / 2.0 + $::end_diff}]
}

# draw one kit device into a cell of its own
proc device_cell {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

# place a cell at (x, y) on the n half and flipped at (-x, y) on the p half
proc place {name x y} {
    rect $x $y $x $y
    getcell $name child 0 0
    rect [expr {-$x}] $y [expr {-$x}] $y
    getcell $name h child 0 0
}

# draw the devices
# M2 gets no metal from the generator: its drain and source strips are
# contacted only under their own straps, because full-height metal1 strips
# side by side add about 10 fF from dp to xp.
device_cell lna_core_m1 sky130_fd_pr__nfet_01v8 \
    [list w $finger_w l $finger_l nf $m1_fingers guard 0]
device_cell lna_core_m2 sky130_fd_pr__nfet_01v8 \
    [list w $finger_w l $finger_l nf $m2_fingers guard 0 viasrc 0 viadrn 0]
device_cell lna_core_dummy sky130_fd_pr__nfet_01v8 \
    [list w $finger_w l $finger_l nf $dummy_fingers guard 0]
device_cell lna_core_cex sky130_fd_pr__cap_mim_m3_1 \
    [list w $cex_side l $cex_side]

load lna_core -silent

# set the row and column positions
set y1 [expr {$tap_lo + $tap_w + $tap_metal}]
set y2 [expr {$y1 + $row_pitch}]
set dummy_half [row_half $dummy_fingers]
set axis_tap [expr {$tap_w / 2.0}]
set inner_dummy [expr {$axis_tap + $tap_gap + $dummy_half}]
set inner_edge [expr {$inner_dummy + $dummy_half + $dummy_gap}]
set c1 [expr {$inner_edge + [row_half $m1_fingers]}]
set c2 [expr {$inner_edge + [row_half $m2_fingers]}]
set m1_edge [expr {$c1 + [row_half $m1_fingers]}]
set m2_edge [expr {$c2 + [row_half $m2_fingers]}]
set m1_dummy [expr {$m1_edge + $dummy_gap + $dummy_half}]
set m2_dummy [expr {$m2_edge + $dummy_gap + $dummy_half}]
set m1_tap [expr {$m1_dummy + $dummy_half + $tap_gap}]
set m2_tap [expr {$m2_dummy + $dummy_half + $tap_gap}]
set outer_tap [expr {max($m1_tap, $m2_tap)}]
set cex_x [expr {$outer_tap + $tap_w + $cex_gap + $cex_half}]
set cex_y [expr {($y1 + $y2) / 2.0}]
set top [expr {$y2 + $top_tap_lo + $tap_w + $tap_metal + 0.5}]

# place the devices
place lna_core_m1 $c1 $y1
place lna_core_m2 $c2 $y2
foreach {x y} [list $inner_dummy $y1 $m1_dummy $y1 $inner_dummy $y2 $m2_dummy $y2] {
    place lna_core_dummy $x $y
}
place lna_core_cex $cex_x $cex_y

# draw the tap rings, sharing the axis and the strip between the rows
set y [expr {$y1 - $tap_lo - $tap_w}]
tap [expr {-$m1_tap - $tap_w}] $y [expr {$m1_tap + $tap_w}] [expr {$y + $tap_w}]
set y [expr {$y1 + $tap_lo}]
tap [expr {-$outer_tap - $tap_w}] $y [expr {$outer_tap + $tap_w}] [expr {$y + $tap_w}]
set y [expr {$y2 + $top_tap_lo}]
tap [expr {$exit_half + 0.35}] $y [expr {$m2_tap + $tap_w}] [expr {$y + $tap_w}]
tap [expr {-$m2_tap - $tap_w}] $y [expr {-$exit_half - 0.35}] [expr {$y + $tap_w}]
tap [expr {-$axis_tap}] [expr {$y1 - $tap_lo - $tap_w}] $axis_tap [expr {$y2 + $axis_tap_hi}]
foreach x [list [expr {-$m1_tap - $tap_w}] $m1_tap] {
    tap $x [expr {$y1 - $tap_lo - $tap_w}] [expr {$x + $tap_w}] [expr {$y1 + $tap_lo + $tap_w}]
}
foreach x [list [expr {-$m2_tap - $tap_w}] $m2_tap] {
    tap $x [expr {$y1 + $tap_lo}] [expr {$x + $tap_w}] [expr {$y2 + $top_tap_lo + $tap_w}]
}

# tie the M1 dummies to the taps above and below them
set half [expr {$dummy_half - $tap_metal}]
foreach x [list $inner_dummy $m1_dummy] {
    both metal1 [expr {$x - $half}] [expr {$y1 - $tap_lo}] [expr {$x + $half}] [expr {$y1 + $tap_lo}]
}

# tie the M2 dummies sideways to the axis and outer taps, under the gate lines
foreach {x tap_edge} [list $inner_dummy $axis_tap $m2_dummy $m2_tap] {
    both metal1 [expr {$x - $half}] [expr {$y2 - $bar_hi}] [expr {$x + $half}] [expr {$y2 + $bar_hi}]
    both metal1 [expr {min($x, $tap_edge)}] [expr {$y2 - 1.0}] [expr {max($x, $tap_edge)}] [expr {$y2 + 1.0}]
}

# join the M1 gate pads with a bar above and below the row, and the bars
# with a metal2 rail over the dummies at both ends
set via_lo [expr {$pad_lo + 0.035}]
set via_hi [expr {$bar_hi - 0.035}]
set bar_in [expr {$inner_edge - $rail_gap - 2 * $strip_half}]
set bar_out [expr {$m1_edge + $rail_gap + 2 * $strip_half}]
foreach sign {1 -1} {
    set lo [expr {$y1 + $sign * $pad_lo}]
    set hi [expr {$y1 + $sign * $bar_hi}]
    both metal1 $bar_in [expr {min($lo, $hi)}] $bar_out [expr {max($lo, $hi)}]
    set lo [expr {$y1 + $sign * $via_lo}]
    set hi [expr {$y1 + $sign * $via_hi}]
    both via1 $bar_in [expr {min($lo, $hi)}] [expr {$inner_edge - $rail_gap}] [expr {max($lo, $hi)}]
    both via1 [expr {$m1_edge + $rail_gap}] [expr {min($lo, $hi)}] $bar_out [expr {max($lo, $hi)}]
}
both metal2 [expr {$inner_edge - $rail_gap - $rail_w}] [expr {$y1 - $bar_hi}] \
    [expr {$inner_edge - $rail_gap}] [expr {$y1 + $bar_hi}]
both metal2 [expr {$m1_edge + $rail_gap}] [expr {$y1 - $bar_hi}] \
    [expr {$m1_edge + $rail_gap + $rail_w}] [expr {$y1 + $bar_hi}]

# find the centre of one M2 finger, and the net of one M2 strip
proc finger_x {finger} {
    return [expr {$::c2 - $::m2_fingers * $::pitch / 2.0 + ($finger + 0.5) * $::pitch}]
}
proc strip_net {strip} {
    if {$strip % 2 == 0} {
        return xp
    }
    if {[string index $::m2_pattern [expr {$strip - 1}]] eq "c"} {
        return vdd
    }
    return dp
}

# take each M2 gate pad to its line
# Below the row the b line runs in metal2 over the pads and the c line in
# metal1 beyond them. Above the row a (vcas) runs in metal3 over the pads,
# and c and b run stacked beyond them, so that b and vcas reach their lines
# through vias and c through its own metal1.
set pad_y_lo [expr {$y2 + $pad_lo}]
set pad_y_hi [expr {$y2 + $bar_hi}]
set via_y_lo [expr {$y2 + $via_lo}]
set via_y_hi [expr {$y2 + $via_hi}]
for {set finger 0} {$finger < $m2_fingers} {incr finger} {
    set x [finger_x $finger]
    set device [string index $m2_pattern $finger]
    set sign [expr {$finger % 2 == 0 ? -1 : 1}]
    set pad_near [expr {$y2 + $sign * $pad_lo}]
    set pad_far [expr {$y2 + $sign * $bar_hi}]
    set line_far [expr {$y2 + $sign * $line_hi}]
    set via_near [expr {$y2 + $sign * $via_lo}]
    set via_far [expr {$y2 + $sign * $via_hi}]
    set x1 [expr {$x - $pad_half}]
    set x2 [expr {$x + $pad_half}]
    if {$device eq "c"} {
        both metal1 $x1 [expr {min($pad_near, $line_far)}] $x2 [expr {max($pad_near, $line_far)}]
        continue
    }
    both metal1 $x1 [expr {min($pad_near, $pad_far)}] $x2 [expr {max($pad_near, $pad_far)}]
    both via1 [expr {$x - $strip_half}] [expr {min($via_near, $via_far)}] \
        [expr {$x + $strip_half}] [expr {max($via_near, $via_far)}]
    if {$device eq "a"} {
        both metal2 [expr {$x - 0.2}] $pad_y_lo [expr {$x + 0.2}] $pad_y_hi
        both via2 [expr {$x - 0.14}] [expr {$y2 + $pad_lo + 0.025}] \
            [expr {$x + 0.14}] [expr {$y2 + $bar_hi - 0.025}]
    } elseif {$sign > 0} {
        both metal2 $x1 $pad_y_lo $x2 [expr {$y2 + $line_hi}]
    }
}

# draw the gate lines and join them at both row ends, c on a metal1 rail
# beside b on a metal2 rail
set in_rail [expr {$inner_edge - $rail_gap}]
set out_rail [expr {$m2_edge + $rail_gap}]
foreach sign {1 -1} {
    set lo [expr {$y2 + $sign * $line_lo}]
    set hi [expr {$y2 + $sign * $line_hi}]
    set from [expr {$sign > 0 ? 0 : $in_rail - $c_rail_w}]
    both metal1 $from [expr {min($lo, $hi)}] [expr {$out_rail + $c_rail_w}] [expr {max($lo, $hi)}]
}
both metal2 0 [expr {$y2 + $line_lo}] [expr {$out_rail + $rail_w}] [expr {$y2 + $line_hi}]
both metal2 [expr {$in_rail - $rail_w}] [expr {$y2 - $bar_hi}] [expr {$out_rail + $rail_w}] [expr {$y2 - $pad_lo}]
foreach {x1 x2} [list [expr {$in_rail - $c_rail_w}] $in_rail $out_rail [expr {$out_rail + $c_rail_w}]] {
    both metal1 $x1 [expr {$y2 - $line_hi}] $x2 [expr {$y2 + $line_hi}]
}
foreach {x1 x2} [list [expr {$in_rail - $rail_w}] $in_rail $out_rail [expr {$out_rail + $rail_w}]] {
    both metal2 $x1 [expr {$y2 - $bar_hi}] $x2 [expr {$y2 + $line_hi}]
}
set a_fingers [lsearch -all [split $m2_pattern ""] a]
both metal3 0 [expr {$pad_y_lo - 0.025}] [expr {[finger_x [lindex $a_fingers end]] + 0.3}] [expr {$pad_y_hi + 0.025}]

# strap a set of strips with metal2, contacting each strip under the strap
proc strap {centre fingers strips y_lo y_hi contacts} {
    set first [expr {$centre - $fingers * $::pitch / 2.0}]
    set xs {}
    foreach strip $strips {
        lappend xs [expr {$first + $strip * $::pitch}]
    }
    both metal2 [expr {[lindex $xs 0] - $::strap_over}] $y_lo [expr {[lindex $xs end] + $::strap_over}] $y_hi
    foreach x $xs {
        if {$contacts} {
            foreach sign {1 -1} {
                rect [expr {$sign * $x - 0.085}] [expr {$y_lo + 0.06}] \
                    [expr {$sign * $x + 0.085}] [expr {$y_hi - 0.06}]
                sky130::mcon_draw vert
            }
        }
        both metal1 [expr {$x - $::strip_half}] $y_lo [expr {$x + $::strip_half}] $y_hi
        both via1 [expr {$x - $::strip_half}] [expr {$y_lo + $::via_inset}] \
            [expr {$x + $::strip_half}] [expr {$y_hi - $::via_inset}]
    }
}

# list the strips of one parity, or of one net of M2
proc strips {fingers parity} {
    set out {}
    for {set strip $parity} {$strip <= $fingers} {incr strip 2} {
        lappend out $strip
    }
    return $out
}
proc net_strips {net} {
    set out {}
    for {set strip 0} {$strip <= $::m2_fingers} {incr strip} {
        if {[strip_net $strip] eq $net} {
            lappend out $strip
        }
    }
    return $out
}

# strap the M1 sources and drains, the M2 sources, and the M2 drains on the
# tank and on vdd
strap $c1 $m1_fingers [strips $m1_fingers 0] [expr {$y1 - $strap_hi}] [expr {$y1 - $strap_mid}] 0
strap $c1 $m1_fingers [strips $m1_fingers 1] [expr {$y1 + $strap_mid}] [expr {$y1 + $strap_hi}] 0
strap $c2 $m2_fingers [net_strips xp] [expr {$y2 - $strap_hi}] [expr {$y2 - $strap_mid}] 1
strap $c2 $m2_fingers [net_strips vdd] [expr {$y2 + $strap_mid}] [expr {$y2 + $vdd_strap_hi}] 1
strap $c2 $m2_fingers [net_strips dp] [expr {$y2 + $dp_strap_lo}] [expr {$y2 + $strap_hi}] 1

# join the drain of M1 to the source of M2 (xp, xn) in metal3 between the
# rows, which leaves metal2 there to the b line
set plate_lo [expr {$c2 - $xp_half}]
set plate_hi [expr {$c2 + $xp_half}]
both metal3 $plate_lo [expr {$y1 + $strap_mid}] $plate_hi [expr {$y2 - $strap_mid}]
both via2 [expr {$plate_lo + 0.1}] [expr {$y1 + $strap_mid + 0.1}] \
    [expr {$plate_hi - 0.1}] [expr {$y1 + $strap_hi - 0.1}]
both via2 [expr {$plate_lo + 0.1}] [expr {$y2 - $strap_hi + 0.1}] \
    [expr {$plate_hi - 0.1}] [expr {$y2 - $strap_mid - 0.1}]

# take the M1 source strap up to metal3 and out to the bottom plate of Cex
set sp_from [expr {$c1 - $m1_fingers / 2 * $pitch - $strap_over}]
both metal3 $sp_from 0 [expr {$cex_x - $cex_half + 0.5}] [expr {$y1 - $strap_mid}]
for {set k 1} {$k < $m1_fingers} {incr k 2} {
    set x [expr {$c1 + ($k - $m1_fingers / 2) * $pitch}]
    both via2 [expr {$x - 0.14}] [expr {$y1 - $strap_hi + 0.05}] \
        [expr {$x + 0.14}] [expr {$y1 - $strap_mid - 0.05}]
}

# take the outer M1 gate rail up to metal4 and over to the top plate of Cex
set rail_lo [expr {$m1_edge + $rail_gap}]
set rail_hi [expr {$rail_lo + $rail_w}]
set gate_lo [expr {$y1 + 0.5}]
set gate_hi [expr {$y1 + 2.4}]
both metal3 $rail_lo $gate_lo $rail_hi $gate_hi
both via2 [expr {$rail_lo + 0.16}] [expr {$gate_lo + 0.1}] [expr {$rail_hi - 0.16}] [expr {$gate_hi - 0.1}]
both via3 [expr {$rail_lo + 0.14}] [expr {$gate_lo + 0.1}] [expr {$rail_hi - 0.14}] [expr {$gate_hi - 0.1}]
both metal4 $rail_lo $gate_lo [expr {$cex_x - $cex_half + 1.0}] $gate_hi

# take the tank and vdd straps up to metal4, and bring them to the top edge
# with vdd joined across the axis, so that the two halves' steered currents
# meet inside the core
proc riser {x y_lo y_hi} {
    both metal3 [expr {$x - 0.2}] $y_lo [expr {$x + 0.2}] $y_hi
    both via2 [expr {$x - 0.14}] [expr {$y_lo + 0.05}] [expr {$x + 0.14}] [expr {$y_hi - 0.05}]
    both via3 [expr {$x - 0.16}] [expr {$y_lo + 0.06}] [expr {$x + 0.16}] [expr {$y_hi - 0.06}]
    both metal4 [expr {$x - $::stub_w / 2}] $y_lo [expr {$x + $::stub_w / 2}] $::top
}
riser $c2 [expr {$y2 + $dp_strap_lo + 0.1}] [expr {$y2 + $strap_hi - 0.15}]
set vdd_x [expr {$c2 - $vdd_offset}]
riser $vdd_x [expr {$y2 + $strap_mid + 0.1}] [expr {$y2 + $vdd_strap_hi - 0.1}]
both metal4 0 [expr {$top - $stub_w}] [expr {$vdd_x + $stub_w / 2}] $top

# bring vcas, gate_b and gate_c up to the top edge on the axis
rect [expr {-$exit_half}] [expr {$y2 + $pad_lo}] $exit_half $top
paint metal3
rect [expr {-$exit_half}] [expr {$y2 + $line_lo}] $exit_half $top
paint metal2
rect [expr {-$exit_half}] [expr {$y2 + $line_lo}] $exit_half $top
paint metal1

# label the ports
proc port_label {name layer x y} {
    rect $x $y $x $y
    label $name c $layer
    port make
}
set gate_x [expr {($rail_lo + $cex_x - $cex_half + 1.0) / 2}]
set gate_y [expr {($gate_lo + $gate_hi) / 2}]
set source_x [expr {($sp_from + $m1_edge) / 2}]
set source_y [expr {$y1 - $strap_hi}]
port_label gp metal4 [expr {-$gate_x}] $gate_y
port_label gn metal4 $gate_x $gate_y
port_label sp metal3 [expr {-$source_x}] $source_y
port_label sn metal3 $source_x $source_y
port_label dp metal4 [expr {-$c2}] [expr {$top - 0.2}]
port_label dn metal4 $c2 [expr {$top - 0.2}]
port_label vcas metal3 0 [expr {$top - 0.2}]
port_label gate_b metal2 0 [expr {$top - 0.4}]
port_label gate_c metal1 0 [expr {$top - 0.6}]
port_label vdd metal4 0 [expr {$top - $stub_w / 2}]
port_label vss metal1 [expr {-$inner_dummy + $pitch / 2}] $y1

# name the cascode sources for the extracted netlist
foreach {name x} [list xp [expr {-$c2}] xn $c2] {
    rect $x $cex_y $x $cex_y
    label $name c metal3
}

# write the GDS
select top cell
gds write build/gds/lna_core.gds
quit -noprompt
