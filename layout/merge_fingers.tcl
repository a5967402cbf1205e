#!/usr/bin/env tclsh
# Finger merge of an extracted netlist
#   tclsh layout/merge_fingers.tcl RAW SCHEMATIC OUT
# RAW is Magic's flat ext2spice output with every finger a device. Fingers
# that share gate, bulk, length, width and the two diffusion nets become one
# device with nf fingers, the summed width and the summed junction area and
# perimeter of each net, which is how the schematic writes them. Dummies with
# gate, source and drain on one net are dropped. Capacitors, resistors and
# MIM devices pass unchanged.

# read key=value parameters, all of the names given
proc parameters {words names line} {
    set values {}
    foreach word $words {
        if {![regexp {^([a-zA-Z]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' in: $line"
        }
        dict set values [string tolower $key] $value
    }
    foreach name $names {
        if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
            error "missing $name in: $line"
        }
    }
    return $values
}

# make a node name that ngspice reads plainly
proc node {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name {}]
}

proc merge_fingers {text cell ports} {
    # join continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set groups {}
    set order {}
    set others {}
    set nodes {}
    foreach line $lines {
        if {$line eq "" || [string match {\**} $line] || [string match -nocase .end* $line]} {
            continue
        }
        regsub {\s+\$.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index $line 0]]
        if {$kind eq "C"} {
            if {[llength $words] != 4 || ![regexp {^[0-9.]+([eE][-+]?[0-9]+)?[afpnu]?$} [lindex $words 3]]} {
                error "unreadable capacitor: $line"
            }
            lassign $words name a b value
            lappend others "$name [node $a] [node $b] $value"
            lappend nodes [node $a] [node $b]
            continue
        }
        if {$kind ne "X"} {
            error "unexpected element: $line"
        }
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            # pass a MIM capacitor or a resistor, its nodes renamed
            set out [lindex $words 0]
            foreach word [lrange $words 1 end] {
                if {[string match sky130_* $word] || [string match *=* $word]} {
                    append out " $word"
                } else {
                    append out " [node $word]"
                    lappend nodes [node $word]
                }
            }
            lappend others $out
            continue
        }
        lassign [lrange $words 1 4] drain gate source bulk
        set drain [node $drain]
        set gate [node $gate]
        set source [node $source]
        set bulk [node $bulk]
        set values [parameters [lrange $words 6 end] {w l ad pd as ps} $line]
        if {$drain eq $gate && $gate eq $source} {
            continue
        }
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk [dict get $values l] [dict get $values w] {*}$pair]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create drain $drain source $source count 0 \
                area_drain 0 perimeter_drain 0 area_source 0 perimeter_source 0]
            lappend order $key
        }
        set group [dict get $groups $key]
        if {$drain eq [dict get $group drain]} {
            set at_drain {ad pd}
            set at_source {as ps}
        } else {
            set at_drain {as ps}
            set at_source {ad pd}
        }
        dict incr group count
        foreach {side names} [list drain $at_drain source $at_source] {
            lassign $names area perimeter
            dict set group area_$side [expr {[dict get $group area_$side] + [dict get $values $area]}]
            dict set group perimeter_$side [expr {[dict get $group perimeter_$side] + [dict get $values $perimeter]}]
        }
        dict set groups $key $group
        lappend nodes $drain $gate $source $bulk
    }

    foreach port $ports {
        if {$port ni $nodes} {
            error "port $port is on no device"
        }
    }

    # write one device for each group
    set out ".subckt $cell [join $ports]\n"
    set index 0
    foreach key $order {
        lassign $key model gate bulk length width
        set group [dict get $groups $key]
        set count [dict get $group count]
        append out [format "XM%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g\n" \
            $index [dict get $group drain] $gate [dict get $group source] $bulk $model \
            [expr {$count*$width}] $length $count \
            [dict get $group area_drain] [dict get $group perimeter_drain] \
            [dict get $group area_source] [dict get $group perimeter_source]]
        incr index
    }
    foreach line $others {
        append out "$line\n"
    }
    append out ".ends $cell\n"
    return $out
}

# read the ports in the schematic's order
proc schematic_ports {text cell} {
    if {![regexp -line "^\\**\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "no .subckt $cell in the schematic"
    }
    return [regexp -all -inline {\S+} $ports]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh merge_fingers.tcl RAW SCHEMATIC OUT"
        exit 2
    }
    lassign $argv raw schematic out
    set cell [file rootname [file tail $out]]
    foreach path [list $raw $schematic] {
        if {![file exists $path]} {
            puts stderr "merge_fingers: $path is missing"
            exit 1
        }
    }
    set handle [open $raw]
    set raw_text [read $handle]
    close $handle
    set handle [open $schematic]
    set schematic_text [read $handle]
    close $handle
    if {[catch {merge_fingers $raw_text $cell [schematic_ports $schematic_text $cell]} merged]} {
        puts stderr "merge_fingers: $merged"
        exit 1
    }
    set handle [open $out w]
    puts -nonewline $handle "* $cell, extracted by Magic, fingers merged by layout/merge_fingers.tcl\n$merged"
    close $handle
    puts "merge_fingers: wrote $out"
}
