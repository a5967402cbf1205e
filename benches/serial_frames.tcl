#!/usr/bin/env tclsh
# Serial port frame writer

namespace eval serial_frames {
    variable frame_bits 7

    # sck runs free at 100 MHz, rising 7 ns into each 10 ns bit slot
    variable slot_ns 10
}

# Give one frame's bits, MSB first
# Each bit is 0, 1 or NAME:INDEX, bit INDEX of a code set at run time. Bits
# between q_en and gain are sent as 0.
proc serial_frames::bits_of {test_en q_en gain code} {
    variable frame_bits
    if {$test_en ni {0 1}} {
        error "test_en must be 0 or 1, not '$test_en'"
    }
    if {$q_en ni {0 1}} {
        error "q_en must be 0 or 1, not '$q_en'"
    }
    if {![regexp {^[01]{2}$} $gain]} {
        error "gain must be two binary digits, not '$gain'"
    }
    if {[regexp {^[01]{3}$} $code]} {
        set code_bits [split $code ""]
    } elseif {[regexp {^[a-z][a-z0-9]*$} $code]} {
        set code_bits [list $code:2 $code:1 $code:0]
    } else {
        error "code must be three binary digits or a lower-case name, not '$code'"
    }
    return [list $test_en $q_en {*}[lrepeat [expr {$frame_bits - 7}] 0] {*}[split $gain ""] {*}$code_bits]
}

# Format a time in ns for a PWL
proc serial_frames::at {ns} {
    return ${ns}n
}

# Add a PWL step from one level to another, 1 ns long from the given time
proc serial_frames::step {points_name level_name time level} {
    upvar 1 $points_name points $level_name last
    if {$level ne $last} {
        lappend points [at $time] $last [at [expr {$time + 1}]] $level
        set last $level
    }
}

# Wrap a PWL source into continuation lines, a time and its level together
proc serial_frames::wrap {head points} {
    set lines {}
    set line $head
    foreach {time level} $points {
        set value "$time $level"
        if {[string length $line] + [string length $value] > 100} {
            lappend lines $line
            set line "+"
        }
        if {![string match *( $line]} {
            append line " "
        }
        append line $value
    }
    lappend lines "$line)"
    return [join $lines "\n"]
}

# Give the csb, sck and sdi sources for a list of frames
# Each frame is {start test_en q_en gain code}: start in ns, on a 10 ns slot
# edge, test_en and q_en 0 or 1, gain as two binary digits, and code as three binary
# digits or as a name. A named code is set at run time by the sources
# vNAME_bit2, vNAME_bit1 and vNAME_bit0 (dc 0 or 1). Each source drives its
# pin through 50 ohm with 1 ns edges. csb falls at the start of a frame's
# first slot, each bit of sdi changes 2 ns into its slot, and csb rises 2 ns
# into the slot after the last bit.
proc serial_frames::sources {frames} {
    variable frame_bits
    variable slot_ns
    if {[llength $frames] == 0} {
        error "no frames given"
    }

    # Lay out csb and the fixed sdi bits, and note the run-time bits' slots
    set csb [list 0 {{vdd}}]
    set sdi [list 0 0]
    set sdi_level 0
    set windows [dict create]
    set free_from 0
    foreach frame $frames {
        if {[llength $frame] != 5} {
            error "a frame is {start test_en q_en gain code}, not '$frame'"
        }
        lassign $frame start test_en q_en gain code
        if {![string is integer -strict $start] || $start < $slot_ns || $start % $slot_ns != 0} {
            error "frame start $start is not a positive multiple of $slot_ns ns"
        }
        if {$start < $free_from} {
            error "the frame at $start ns starts before the one ahead of it has ended and rested a slot"
        }
        set bits [bits_of $test_en $q_en $gain $code]
        set end [expr {$start + $frame_bits * $slot_ns + 2}]
        lappend csb [at $start] {{vdd}} [at [expr {$start + 1}]] 0 [at $end] 0 [at [expr {$end + 1}]] {{vdd}}
        set slot $start
        foreach value $bits {
            set change [expr {$slot + 2}]
            if {$value in {0 1}} {
                step sdi sdi_level $change $value
            } else {
                step sdi sdi_level $change 0
                dict lappend windows $value $change
            }
            incr slot $slot_ns
        }
        step sdi sdi_level [expr {$slot + 2}] 0
        set free_from [expr {$end + $slot_ns - 2}]
    }

    # Write the sources
    set lines {}
    lappend lines [wrap "vcsb csb_src 0 pwl(" $csb]
    lappend lines "rcsb csb_src csb 50"
    lappend lines "vsck sck_src 0 pulse(0 {vdd} 7n 1n 1n 4n ${slot_ns}n)"
    lappend lines "rsck sck_src sck 50"
    if {[dict size $windows] == 0} {
        set levels {}
        foreach {time level} $sdi {
            lappend levels $time [expr {$level ? "{vdd}" : 0}]
        }
        lappend lines [wrap "vsdi sdi_src 0 pwl(" $levels]
    } else {
        lappend lines [wrap "vsdi_fixed sdi_fixed 0 pwl(" $sdi]
        set terms [list "v(sdi_fixed)"]
        foreach key [lsort [dict keys $windows]] {
            lassign [split $key :] name index
            set node ${name}_bit$index
            lappend lines "v$node $node 0 0"
            set window [list 0 0]
            set level 0
            foreach change [dict get $windows $key] {
                step window level $change 1
                step window level [expr {$change + $slot_ns}] 0
            }
            lappend lines [wrap "v${node}_slot ${node}_slot 0 pwl(" $window]
            lappend terms "v($node)*v(${node}_slot)"
        }
        lappend lines "bsdi sdi_src 0 v = {vdd}*([join $terms { + }])"
    }
    lappend lines "rsdi sdi_src sdi 50"
    return [join $lines "\n"]
}
