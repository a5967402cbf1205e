# LNA core layout

# size the device rows as in the schematic (um)
set finger_l 0.15
set finger_w 5.0          ;# 150/30 and 100/20, so both rows share one finger
set m1_fingers 30
set m2_fingers 20
set dummy_fingers 2       ;# two per row end, all terminals on vss

# follow the generator's row at l 0.15
set pitch 0.48            ;# finger pitch of the generator
set end_diff 0.145        ;# diffusion beyond the outer strip centre
set strip_half 0.13       ;# via1 over a 0.23 um strip needs 0.26 um of metal1
set pad_lo 2.66           ;# gate contact pads of the generator, from the row centre
set bar_hi 2.99           ;# gate bar above the pads, 0.33 um tall for via1 enclosure

# space the taps, dummies and gate rails
set tap_w 0.17            ;# one licon wide
set tap_metal 0.03        ;# metal1 past the tap contact
set tap_lo 3.24           ;# tap contact edge from the row centre, clear of the gate bar
set tap_gap 0.3           ;# dummy diffusion to tap contact
set dummy_gap 0.6         ;# room for the gate via and the rail between device and dummy
set rail_gap 0.2          ;# device diffusion to gate rail
set rail_w 0.6

# size the straps over the fingers
set strap_hi 2.45         ;# inside the 2.5 um strips
set strap_mid 0.2         ;# half gap between the source and drain straps
set dp_strap 1.2          ;# short drain strap keeps the tank capacitance low
set xp_half 4.0           ;# keeps this wide metal2 0.28 um from the rails
set strap_over 0.16       ;# past the outer strip centre, for via1 enclosure
set via_inset 0.03        ;# via areas inside the straps

# size Cex as in the schematic, and the port stubs
set cex_side 12.2
set cex_gap 0.1           ;# MIM bottom plate beyond the tap ring
set cex_half [expr {($cex_side + 1.86) / 2}] ;# bottom plate half width drawn by the generator
set stub_w 0.6            ;# port stubs of dp, dn and vcas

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
set row_pitch [expr {2 * $tap_lo + $tap_w}]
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
set cex_x [expr {$m1_tap + $tap_w + $cex_gap + $cex_half}]
set cex_y [expr {($y1 + $y2) / 2.0}]
set top [expr {$y2 + $tap_lo + $tap_w + $tap_metal}]

# place the devices
place lna_core_m1 $c1 $y1
place lna_core_m2 $c2 $y2
foreach {x y} [list $inner_dummy $y1 $m1_dummy $y1 $inner_dummy $y2 $m2_dummy $y2] {
    place lna_core_dummy $x $y
}
place lna_core_cex $cex_x $cex_y

# draw the tap rings, sharing the axis and the strip between the rows
foreach y [list [expr {$y1 - $tap_lo - $tap_w}] [expr {$y1 + $tap_lo}]] {
    tap [expr {-$m1_tap - $tap_w}] $y [expr {$m1_tap + $tap_w}] [expr {$y + $tap_w}]
}
set y [expr {$y2 + $tap_lo}]
tap [expr {-$m2_tap - $tap_w}] $y [expr {$m2_tap + $tap_w}] [expr {$y + $tap_w}]
tap [expr {-$axis_tap}] [expr {$y1 - $tap_lo - $tap_w}] $axis_tap [expr {$y2 + $tap_lo + $tap_w}]
foreach x [list [expr {-$m1_tap - $tap_w}] $m1_tap] {
    tap $x [expr {$y1 - $tap_lo - $tap_w}] [expr {$x + $tap_w}] [expr {$y1 + $tap_lo + $tap_w}]
}
foreach x [list [expr {-$m2_tap - $tap_w}] $m2_tap] {
    tap $x [expr {$y2 - $tap_lo - $tap_w}] [expr {$x + $tap_w}] [expr {$y2 + $tap_lo + $tap_w}]
}

# tie every dummy to the taps above and below it
set half [expr {$dummy_half - $tap_metal}]
foreach {x y} [list $inner_dummy $y1 $m1_dummy $y1 $inner_dummy $y2 $m2_dummy $y2] {
    both metal1 [expr {$x - $half}] [expr {$y - $tap_lo}] [expr {$x + $half}] [expr {$y + $tap_lo}]
}

# join the gate pads with a bar above and below each row, and the bars
# with a metal2 rail over the dummies at both ends
foreach {y edge_in edge_out} [list $y1 $inner_edge $m1_edge $y2 $inner_edge $m2_edge] {
    set via_lo [expr {$pad_lo + 0.035}]
    set via_hi [expr {$bar_hi - 0.035}]
    set bar_in [expr {$edge_in - $rail_gap - 2 * $strip_half}]
    set bar_out [expr {$edge_out + $rail_gap + 2 * $strip_half}]
    foreach sign {1 -1} {
        set lo [expr {$y + $sign * $pad_lo}]
        set hi [expr {$y + $sign * $bar_hi}]
        both metal1 $bar_in [expr {min($lo, $hi)}] $bar_out [expr {max($lo, $hi)}]
        set lo [expr {$y + $sign * $via_lo}]
        set hi [expr {$y + $sign * $via_hi}]
        both via1 $bar_in [expr {min($lo, $hi)}] [expr {$edge_in - $rail_gap}] [expr {max($lo, $hi)}]
        both via1 [expr {$edge_out + $rail_gap}] [expr {min($lo, $hi)}] $bar_out [expr {max($lo, $hi)}]
    }
    both metal2 [expr {$edge_in - $rail_gap - $rail_w}] [expr {$y - $bar_hi}] \
        [expr {$edge_in - $rail_gap}] [expr {$y + $bar_hi}]
    both metal2 [expr {$edge_out + $rail_gap}] [expr {$y - $bar_hi}] \
        [expr {$edge_out + $rail_gap + $rail_w}] [expr {$y + $bar_hi}]
}

# strap the sources (even strips) and the drains with metal2
proc strap {centre fingers parity y_lo y_hi contacts} {
    set first [expr {$centre - $fingers * $::pitch / 2.0}]
    set from [expr {$first + $parity * $::pitch}]
    set to [expr {$first + ($fingers - $parity) * $::pitch}]
    both metal2 [expr {$from - $::strap_over}] $y_lo [expr {$to + $::strap_over}] $y_hi
    for {set x $from} {$x <= $to + 0.01} {set x [expr {$x + 2 * $::pitch}]} {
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
strap $c1 $m1_fingers 0 [expr {$y1 - $strap_hi}] [expr {$y1 - $strap_mid}] 0
strap $c1 $m1_fingers 1 [expr {$y1 + $strap_mid}] [expr {$y1 + $strap_hi}] 0
strap $c2 $m2_fingers 0 [expr {$y2 - $strap_hi}] [expr {$y2 - $strap_mid}] 1
strap $c2 $m2_fingers 1 [expr {$y2 + $strap_hi - $dp_strap}] [expr {$y2 + $strap_hi}] 1

# join the drain of M1 to the source of M2 (xp, xn) between the rows
both metal2 [expr {$c2 - $xp_half}] [expr {$y1 + $strap_mid}] [expr {$c2 + $xp_half}] [expr {$y2 - $strap_mid}]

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

# join the inner M2 rails of both halves for vcas, and bring vcas and the
# drains up to the top edge
set rail_in [expr {$inner_edge - $rail_gap}]
rect [expr {-$rail_in}] [expr {$y2 - $stub_w / 2}] $rail_in [expr {$y2 + $stub_w / 2}]
paint metal2
rect [expr {-$stub_w / 2}] $y2 [expr {$stub_w / 2}] $top
paint metal2
both metal2 [expr {$c2 - $stub_w / 2}] [expr {$y2 + $strap_hi}] [expr {$c2 + $stub_w / 2}] $top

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
port_label dp metal2 [expr {-$c2}] [expr {$top - 0.2}]
port_label dn metal2 $c2 [expr {$top - 0.2}]
port_label vcas metal2 0 [expr {$top - 0.2}]
port_label vss metal1 [expr {-$inner_dummy + $pitch / 2}] $y1

# write the GDS
select top cell
gds write build/gds/lna_core.gds
quit -noprompt
