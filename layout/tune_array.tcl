# Tank switched-capacitor array

# row pitch fits the 10 um switch finger and its poly end spacing
set pitch 11.2
set units 7
set unit_bits {0 1 1 2 2 2 2}

# one switch finger on the axis, so that a and c mirror each other
set switch_w 10
set switch_l 0.15

# switch centre to its gate pads, and to the via that drops a bit line on one
set pad_reach 5.16
set drop_reach 5.3

# via onto the switch strip, clear of the bit lines on the axis
set strip_via_x 0.45

# tap column beside each switch, clear of the switch's via pad
set tap_x 1.25
set tap_half 0.085

# bias resistor snaked in four legs of 5.94 um, which extract as L = 20 um
set res_x 3.32
set res_leg 5.94
set res_legs 4
set res_rise 1.89

# inner resistor head to the switch node, outer one to its nb track
set head_inner 2.075
set head_outer 4.565

# nb tracks between the resistors and the capacitors, bit 0 innermost
set track_x {5.05 5.50 5.95}
set track_half 0.085

# unit capacitor, its plate edge just outside the outermost nb track
set cap_unit 5.5
set cap_x 9.93

# bottom-plate tap from inside the contact column to a via just past it
set plate_tap 3.5
set plate_via_x 5.91

# tank rails of 2 um metal 4 over the top plates
set rail_lo 11.15
set rail_hi 13.15

# fixed pair of 7.3 um squares, outer edges in line with the units
# 7.3 um puts the tt peak on code 4 with the I and Q mixers both on the tank.
# The pair is staggered just enough for each cross wire to pass the other
# capacitor, one below it and one above, so that both rails run bare for
# about the same length.
set cap_fix 7.3
set fix_x [expr {$cap_x + ($cap_unit - $cap_fix) / 2.0}]
set fix_row_gap 0.3
set fix_stagger 2.2
set fix_wire 1.5

# fixed capacitor centre to the far edge of its contact column, both ways
set fix_pad_x [expr {$cap_fix / 2.0 + 0.43}]
set fix_pad [expr {$cap_fix / 2.0 + 0.025}]

# inverter columns, gate pads to the left and outputs to the right
set inverter_x {0 -2.2 2.2}
set gate_dx 0.7
set out_dx 0.6

# rows below the array, from the bit jogs down to the bottom edge
set jog_y {-2.3 -1.6 -0.8}
set feed_y {-2.4 -3.1 -3.8}
set vss_y -4.55
set nfet_y -5.4
set pfet_y -7.0
set vdd_y -8.2
set edge_y -8.9
set block_half 3.6

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# paint a rectangle and its mirror image about the axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# place a contact of the kit's size centred on x y, with its metals
proc contact {kind x y {w 0} {h 0}} {
    array set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    if {$w == 0} {set w $size($kind)}
    if {$h == 0} {set h $size($kind)}
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    box values [format %.3fum [expr {$x - $hw}]] [format %.3fum [expr {$y - $hh}]] \
        [format %.3fum [expr {$x + $hw}]] [format %.3fum [expr {$y + $hh}]]
    sky130::${kind}_draw
}

proc contact_pair {kind x y {w 0} {h 0}} {
    contact $kind $x $y $w $h
    contact $kind [expr {-$x}] $y $w $h
}

# place a subcell with its origin at x y
proc place {cell x y {orient 0}} {
    if {$orient == 0} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y] $orient
    }
}

# draw one kit device into its own cell
proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

# draw the devices
puts "tune_array: drawing the devices"
device tune_array_switch sky130_fd_pr__nfet_01v8 \
    [list w $switch_w l $switch_l nf 1 guard 0 topc 1 botc 1]
device tune_array_cap sky130_fd_pr__cap_mim_m3_1 [list w $cap_unit l $cap_unit]
device tune_array_cap_fix sky130_fd_pr__cap_mim_m3_1 [list w $cap_fix l $cap_fix]
device tune_array_bias sky130_fd_pr__res_high_po_0p35 \
    [list w 0.35 l $res_leg nx $res_legs snake 1 guard 0]
device tune_array_pfet sky130_fd_pr__pfet_01v8 {w 1 l 0.15 guard 0 topc 0 botc 0}
device tune_array_nfet sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 guard 0 topc 0 botc 0}

load tune_array -silent
box values 0 0 0 0

# place the units
# The differential axis is x = 0, with dp on the left and dn on the right.
puts "tune_array: placing and wiring $units units"
for {set k 0} {$k < $units} {incr k} {
    set yc [expr {$k * $pitch + $pitch / 2.0}]
    place tune_array_switch 0 $yc
    place tune_array_cap [expr {-$cap_x}] $yc
    place tune_array_cap $cap_x $yc h
    place tune_array_bias [expr {-$res_x}] [expr {$yc + $res_rise}]
    place tune_array_bias $res_x [expr {$yc + $res_rise}] h
}

# wire each unit's switch nodes
# The node wire runs on metal 2 at the row centre from the plate tap across
# the resistor head to the switch strip.
for {set k 0} {$k < $units} {incr k} {
    set yc [expr {$k * $pitch + $pitch / 2.0}]

    # tap the bottom plate on metal 3
    pair m3 [expr {-$cap_x + $plate_tap}] [expr {$yc - 0.2}] [expr {-$plate_via_x + 0.25}] [expr {$yc + 0.2}]
    contact_pair via2 [expr {-$plate_via_x}] $yc

    # run the node wire
    pair m2 [expr {-$plate_via_x - 0.14}] [expr {$yc - 0.15}] [expr {-$strip_via_x + 0.13}] [expr {$yc + 0.15}]

    # land on the switch strip
    contact_pair via1 [expr {-$strip_via_x}] $yc 0.26 0.6

    # land on the inner resistor head
    contact_pair mcon [expr {-$head_inner}] $yc
    contact_pair via1 [expr {-$head_inner}] $yc

    # tie the outer head to its nb track
    set bit [lindex $unit_bits $k]
    set track [lindex $track_x $bit]
    contact_pair mcon [expr {-$head_outer}] $yc
    pair m1 [expr {-$track - $track_half}] [expr {$yc - 0.115}] [expr {-$head_outer}] [expr {$yc + 0.115}]
}

# run the nb tracks up to their last unit
for {set bit 0} {$bit < 3} {incr bit} {
    set last [lindex [lsearch -all $unit_bits $bit] end]
    set top [expr {$last * $pitch + $pitch / 2.0 + 0.115}]
    set track [lindex $track_x $bit]
    set y [lindex $feed_y $bit]
    pair m1 [expr {-$track - $track_half}] [expr {$y - 0.18}] [expr {-$track + $track_half}] $top
}

# tap the substrate beside the switches
set tap_lo [expr {$pitch / 2.0 - 5.0}]
set tap_hi [expr {($units - 0.5) * $pitch + 5.0}]
foreach side {-1 1} {
    set x [expr {$side * $tap_x}]
    box values [format %.3fum [expr {$x - $tap_half}]] [format %.3fum $tap_lo] \
        [format %.3fum [expr {$x + $tap_half}]] [format %.3fum $tap_hi]
    sky130::subconn_draw
    sky130::mcon_draw vert
}
pair m1 [expr {-$tap_x - 0.115}] [expr {$vss_y}] [expr {-$tap_x + 0.115}] $tap_hi

# join the gates of each bit group on the axis
for {set k 1} {$k < $units} {incr k} {
    if {[lindex $unit_bits $k] == [lindex $unit_bits [expr {$k - 1}]]} {
        rect m1 -0.145 [expr {($k - 0.5) * $pitch + $pad_reach}] 0.145 [expr {($k + 0.5) * $pitch - $pad_reach}]
    }
}

# grow the open top pad of each group's last unit to the minimum metal 1 area
for {set k 0} {$k < $units} {incr k} {
    if {[lindex $unit_bits $k] != [lindex $unit_bits [expr {$k + 1}]]} {
        set y [expr {($k + 0.5) * $pitch + $pad_reach}]
        rect m1 -0.145 $y 0.145 [expr {$y + 0.3}]
    }
}

# run the bit lines up the axis: b0 on metal 1, b1 on metal 2, b2 on metal 3
set pad1 [expr {1.5 * $pitch - $drop_reach}]
set pad3 [expr {3.5 * $pitch - $drop_reach}]
rect m1 -0.1 [expr {[lindex $jog_y 0] - 0.1}] 0.1 [expr {$pitch / 2.0 - $pad_reach}]
contact via1 0 $pad1
rect m2 -0.1 [expr {[lindex $jog_y 1] - 0.1}] 0.1 $pad1
contact via1 0 $pad3
contact via2 0 $pad3
rect m3 -0.15 [expr {[lindex $jog_y 2] - 0.15}] 0.15 $pad3

# place the fixed pair, each with its bottom plate wired across the axis
puts "tune_array: placing the fixed pair and the rails"
set fix_y1 [expr {$units * $pitch + $fix_row_gap + $cap_fix / 2.0 + 0.2}]
set fix_y2 [expr {$fix_y1 + $fix_stagger}]
place tune_array_cap_fix [expr {-$fix_x}] $fix_y1
place tune_array_cap_fix $fix_x $fix_y2 h
set pad_x [expr {$fix_x - $fix_pad_x}]
set wire_y1 [expr {$fix_y1 - $fix_pad}]
set wire_y2 [expr {$fix_y2 + $fix_pad}]
rect m4 [expr {-$pad_x}] $wire_y1 $rail_hi [expr {$wire_y1 + $fix_wire}]
rect m4 [expr {-$rail_hi}] [expr {$wire_y2 - $fix_wire}] $pad_x $wire_y2

# run the tank rails over the top plates
set rail_bottom [expr {$pitch / 2.0 - 2.5}]
rect m4 [expr {-$rail_hi}] $rail_bottom [expr {-$rail_lo}] $wire_y2
rect m4 $rail_lo $rail_bottom $rail_hi [expr {$fix_y2 + $fix_pad - 0.3}]

# place the inverters
puts "tune_array: drawing the bit inverters"
foreach bit {0 1 2} {
    set x [lindex $inverter_x $bit]
    place tune_array_nfet $x $nfet_y
    place tune_array_pfet $x $pfet_y
}

# wire each inverter
set gate_y [expr {($nfet_y - 0.25 + $pfet_y + 0.5) / 2.0}]
foreach bit {0 1 2} {
    set x [lindex $inverter_x $bit]
    set gx [expr {$x - $gate_dx}]
    set ox [expr {$x + $out_dx}]

    # join the gates and bring them out to a pad on the left
    rect poly [expr {$x - 0.075}] [expr {$pfet_y + 0.5}] [expr {$x + 0.075}] [expr {$nfet_y - 0.25}]
    rect poly [expr {$gx - 0.165}] [expr {$gate_y - 0.075}] $x [expr {$gate_y + 0.075}]
    rect poly [expr {$gx - 0.165}] [expr {$gate_y - 0.135}] [expr {$gx + 0.165}] [expr {$gate_y + 0.135}]
    rect pc [expr {$gx - 0.085}] [expr {$gate_y - 0.085}] [expr {$gx + 0.085}] [expr {$gate_y + 0.085}]
    rect li [expr {$gx - 0.085}] [expr {$gate_y - 0.165}] [expr {$gx + 0.085}] [expr {$gate_y + 0.165}]
    contact mcon $gx $gate_y
    contact via1 $gx $gate_y

    # join the drains and bring them out to the right
    rect m1 [expr {$x + 0.105}] [expr {$pfet_y + 0.5}] [expr {$x + 0.335}] [expr {$nfet_y - 0.25}]
    rect m1 [expr {$x + 0.105}] [expr {$gate_y - 0.13}] [expr {$ox + 0.13}] [expr {$gate_y + 0.13}]
    contact via1 $ox $gate_y

    # tie the sources to the rails
    rect m1 [expr {$x - 0.335}] [expr {$nfet_y + 0.25}] [expr {$x - 0.105}] [expr {$vss_y - 0.2}]
    rect m1 [expr {$x - 0.335}] [expr {$vdd_y + 0.2}] [expr {$x - 0.105}] [expr {$pfet_y - 0.5}]

    # carry the output up to its feed and across to the nb tracks
    set y [lindex $feed_y $bit]
    set track [lindex $track_x $bit]
    rect m2 [expr {$ox - 0.07}] $gate_y [expr {$ox + 0.07}] $y
    contact via2 $ox $y
    rect m3 [expr {-$track - 0.19}] [expr {$y - 0.15}] [expr {$track + 0.19}] [expr {$y + 0.15}]
    contact_pair via2 [expr {-$track}] $y
    contact_pair via1 [expr {-$track}] $y

    # carry the bit from the bottom edge past its gate
    set y [lindex $jog_y $bit]
    rect m2 [expr {$gx - 0.07}] $edge_y [expr {$gx + 0.07}] $y
}

# bring each bit onto the axis
contact via1 [expr {-$gate_dx}] [lindex $jog_y 0]
rect m1 [expr {-$gate_dx - 0.18}] [expr {[lindex $jog_y 0] - 0.1}] 0.1 [expr {[lindex $jog_y 0] + 0.1}]
set gx [expr {[lindex $inverter_x 1] - $gate_dx}]
rect m2 [expr {$gx - 0.07}] [expr {[lindex $jog_y 1] - 0.1}] 0.1 [expr {[lindex $jog_y 1] + 0.1}]
set gx [expr {[lindex $inverter_x 2] - $gate_dx}]
contact via2 $gx [lindex $jog_y 2]
rect m3 -0.15 [expr {[lindex $jog_y 2] - 0.15}] [expr {$gx + 0.19}] [expr {[lindex $jog_y 2] + 0.15}]

# draw the vss rail over its substrate tap
rect m1 [expr {-$block_half}] [expr {$vss_y - 0.2}] $block_half [expr {$vss_y + 0.2}]
box values [format %.3fum [expr {-$block_half + 0.2}]] [format %.3fum [expr {$vss_y - 0.085}]] \
    [format %.3fum [expr {$block_half - 0.2}]] [format %.3fum [expr {$vss_y + 0.085}]]
sky130::subconn_draw
sky130::mcon_draw

# draw the vdd rail over its n-well tap
rect nwell [expr {-$block_half - 0.15}] [expr {$vdd_y - 0.45}] [expr {$block_half + 0.15}] [expr {$pfet_y + 0.81}]
rect m1 [expr {-$block_half}] [expr {$vdd_y - 0.2}] $block_half [expr {$vdd_y + 0.2}]
rect nsd [expr {-$block_half + 0.08}] [expr {$vdd_y - 0.125}] [expr {$block_half - 0.08}] [expr {$vdd_y + 0.125}]
rect nsc [expr {-$block_half + 0.2}] [expr {$vdd_y - 0.085}] [expr {$block_half - 0.2}] [expr {$vdd_y + 0.085}]
rect li [expr {-$block_half + 0.12}] [expr {$vdd_y - 0.085}] [expr {$block_half - 0.12}] [expr {$vdd_y + 0.085}]
box values [format %.3fum [expr {-$block_half + 0.2}]] [format %.3fum [expr {$vdd_y - 0.085}]] \
    [format %.3fum [expr {$block_half - 0.2}]] [format %.3fum [expr {$vdd_y + 0.085}]]
sky130::mcon_draw

# label the ports
proc pin {name layer x y index} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
}
set label_y [expr {$fix_y1 + 3.0}]
pin dp metal4 [expr {-($rail_lo + $rail_hi) / 2.0}] $label_y 1
pin dn metal4 [expr {($rail_lo + $rail_hi) / 2.0}] $label_y 2
foreach bit {0 1 2} {
    set x [expr {[lindex $inverter_x $bit] - $gate_dx}]
    pin b$bit metal2 $x [expr {$edge_y + 0.1}] [expr {3 + $bit}]
}
pin vdd metal1 [expr {-$block_half + 0.3}] $vdd_y 6
pin vss metal1 [expr {-$block_half + 0.3}] $vss_y 7

# write the cell
puts "tune_array: writing build/gds/tune_array.gds"
select top cell
gds write build/gds/tune_array.gds
quit -noprompt
