#!/usr/bin/env tclsh
# Measurement tests

set here [file dirname [file normalize [info script]]]
set cases [lsort [glob -directory [file join $here cases measure] *.sp]]
set misses {}
set missfile [file join $here known_misses]
if {[file exists $missfile]} {
    set handle [open $missfile]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {
            lappend misses $name
        }
    }
    close $handle
}
if {[llength $cases] == 0} {
    puts "no test cases found"
    exit 1
}

# run one deck, giving whether it exited cleanly and its output
proc simulate {deck} {
    set status [catch {exec ngspice -b [file tail $deck] < /dev/null 2>@1} output]
    if {$status} {
        return [list 0 $output]
    }
    return [list 1 $output]
}

# judge one case from its expect lines
proc judge {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set expects {}
    set fails 0
    foreach line [split $text "\n"] {
        if {[regexp {^\*\s*expect\s+fail\s*$} $line]} {
            set fails 1
        } elseif {[regexp {^\*\s*expect\s+(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> name value tolerance]} {
            lappend expects $name $value $tolerance
        } elseif {[regexp {^\*\s*expect} $line]} {
            return [list 0 "unreadable expect line: $line"]
        }
    }
    if {!$fails && [llength $expects] == 0} {
        return [list 0 "the case expects nothing"]
    }
    set old [pwd]
    cd [file dirname $deck]
    lassign [simulate $deck] ran output
    cd $old
    set errors [regexp -all -line {^.*(Error|error:).*$} $output]
    if {![regexp {Circuit: } $output]} {
        return [list 0 "ngspice did not read the deck: [string range $output 0 200]"]
    }
    if {$fails} {
        if {$errors > 0} {
            return [list 1 "failed as it must"]
        }
        return [list 0 "ran without an error on a bad input"]
    }
    if {!$ran || $errors > 0} {
        return [list 0 "ngspice failed: [lindex [split [string trim $output] "\n"] end]"]
    }
    foreach {name value tolerance} $expects {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> got] || ![string is double -strict $got]} {
            return [list 0 "no value printed for $name"]
        }
        if {abs($got - $value) > $tolerance} {
            return [list 0 "$name is $got, expected $value within $tolerance"]
        }
    }
    return [list 1 "as expected"]
}

# judge one finger-merge case against its expected netlist
source [file join $here .. layout merge_fingers.tcl]
proc judge_pex {raw} {
    set handle [open $raw]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\*\s*ports:\s*(.+)$} $text -> ports]} {
        return [list 0 "the case names no ports"]
    }
    set fails [regexp -line {^\*\s*expect\s+fail\s*$} $text]
    set status [catch {merge_fingers $text cell [regexp -all -inline {\S+} $ports]} merged]
    if {$fails} {
        if {$status} {
            return [list 1 "failed as it must: $merged"]
        }
        return [list 0 "merged a bad netlist without an error"]
    }
    if {$status} {
        return [list 0 "merge failed: $merged"]
    }
    set expected [file rootname $raw].expected
    if {![file exists $expected]} {
        return [list 0 "no expected netlist"]
    }
    set handle [open $expected]
    set want [read $handle]
    close $handle
    if {[string trim $merged] ne [string trim $want]} {
        return [list 0 "merged netlist differs:\n$merged"]
    }
    return [list 1 "as expected"]
}

set pex_cases [lsort [glob -nocomplain -directory [file join $here cases pex] *.spice]]
if {[llength $pex_cases] == 0} {
    puts "no finger-merge cases found"
    exit 1
}

set passed 0
set failed 0
set missed 0
foreach deck [concat $cases $pex_cases] {
    set name [file rootname [file tail $deck]]
    if {$deck in $pex_cases} {
        lassign [judge_pex $deck] good message
    } else {
        lassign [judge $deck] good message
    }
    if {$good} {
        incr passed
        puts "pass  $name: $message"
    } elseif {$name in $misses} {
        incr missed
        puts "miss  $name: $message (listed in known_misses)"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
}
if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
