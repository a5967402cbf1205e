#!/usr/bin/env tclsh
# Measurement tests

set here [file dirname [file normalize [info script]]]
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
set passed 0
set failed 0
set missed 0

# judge every case of one folder, counting listed misses apart
proc run_cases {folder patterns judge} {
    global here misses passed failed missed
    set paths [lsort [glob -nocomplain -directory [file join $here cases $folder] {*}$patterns]]
    if {[llength $paths] == 0} {
        puts "no $folder cases found"
        exit 1
    }
    foreach path $paths {
        set name $folder/[file rootname [file tail $path]]
        lassign [$judge $path] good message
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
}

# run one deck, giving whether it exited cleanly and its output
proc simulate {deck} {
    set status [catch {exec ngspice -b [file tail $deck] < /dev/null 2>@1} output]
    if {$status} {
        return [list 0 $output]
    }
    return [list 1 $output]
}

# read a case's expect lines, behind its comment mark
# Gives {fails expects}, or an error on a line that does not parse.
proc read_expects {text mark} {
    set expects {}
    set fails 0
    foreach line [split $text "\n"] {
        if {[regexp "^${mark}\\s*expect\\s+fail\\s*\$" $line]} {
            set fails 1
        } elseif {[regexp "^${mark}\\s*expect\\s+(\\w+)\\s+(\\S+)\\s+(\\S+)\\s*\$" $line -> name value tolerance]} {
            lappend expects $name $value $tolerance
        } elseif {[regexp "^${mark}\\s*expect" $line]} {
            error "unreadable expect line: $line"
        }
    }
    if {!$fails && [llength $expects] == 0} {
        error "the case expects nothing"
    }
    return [list $fails $expects]
}

# compare printed figures with the expected ones
proc check_expects {output expects} {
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

# judge one case from its expect lines
proc judge {deck} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {[catch {read_expects $text {\*}} found]} {
        return [list 0 $found]
    }
    lassign $found fails expects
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
    return [check_expects $output $expects]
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

run_cases measure *.sp judge
run_cases model *.sp judge
run_cases pex *.spice judge_pex

# Datasheet plot parsing
# Each case names an input file, a parsing procedure of the plot script and
# either the answer or a failure. gnuplot is not needed here.
source [file join $here .. doc plots datasheet_plots.tcl]

# compare a parsed answer with the expected one, numbers to 1 ppm
proc plot_same {got want} {
    if {[llength $got] != [llength $want]} {
        return 0
    }
    if {[llength $want] > 1 || ([llength $want] == 1 && [lindex $want 0] ne $want)} {
        foreach a $got b $want {
            if {![plot_same $a $b]} {
                return 0
            }
        }
        return 1
    }
    if {[string is double -strict $want] && [string is double -strict $got]} {
        return [expr {abs($got - $want) <= 1e-6*max(1.0, abs($want))}]
    }
    return [expr {$got eq $want}]
}

# judge one plot-parsing case
proc judge_plot {expect} {
    set fields {}
    foreach line [split [plot_read $expect] "\n"] {
        if {[regexp {^(input|answer)\s} $line] && [llength $line] == 2} {
            dict set fields [lindex $line 0] [lindex $line 1]
        } elseif {[regexp {^call\s} $line]} {
            dict set fields call [lrange $line 1 end]
        } elseif {[string trim $line] eq "fails"} {
            dict set fields fails 1
        } elseif {[string trim $line] ne ""} {
            return [list 0 "unreadable line: $line"]
        }
    }
    if {![dict exists $fields input] || ![dict exists $fields call]} {
        return [list 0 "the case names no input or no call"]
    }
    if {[dict exists $fields fails] == [dict exists $fields answer]} {
        return [list 0 "the case must give exactly one of answer and fails"]
    }
    set input [file join [file dirname $expect] [dict get $fields input]]
    if {![file exists $input]} {
        return [list 0 "no input [dict get $fields input]"]
    }
    set status [catch {{*}[dict get $fields call] [plot_read $input]} got]
    if {[dict exists $fields fails]} {
        if {$status} {
            return [list 1 "failed as it must: $got"]
        }
        return [list 0 "parsed a bad input without an error: $got"]
    }
    if {$status} {
        return [list 0 "parsing failed: $got"]
    }
    if {![plot_same $got [dict get $fields answer]]} {
        return [list 0 "parsed $got"]
    }
    return [list 1 "as expected"]
}

run_cases plots *.expect judge_plot

# Register bench, flow report reading and frame writing
# A .case file gives, in its #case lines, the reading procedure, any further
# arguments and either the answer or a failure with the words that its error
# must contain. A .sv file is a register that the reset test must find
# unknown outputs on.
source [file join $here .. flow reports.tcl]
source [file join $here .. tb icarus.tcl]
source [file join $here .. benches serial_frames.tcl]

# compare a read figure with the expected one, to 1 ppm
proc logic_same {got want} {
    if {![string is double -strict $got] || ![string is double -strict $want]} {
        return 0
    }
    return [expr {abs($got - $want) <= 1e-6 * max(1.0, abs($want))}]
}

# judge one report-reading case
proc judge_logic {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set call ""
    set extra {}
    set expect ""
    set says ""
    set corner ""
    set corners {}
    set body ""
    foreach line [split $text "\n"] {
        if {[regexp {^#case\s+parse\s+(\S+)\s*$} $line -> call]} {
        } elseif {[regexp {^#case\s+args\s+(.+)$} $line -> extra]} {
        } elseif {[regexp {^#case\s+expect\s+(.+)$} $line -> expect]} {
        } elseif {[regexp {^#case\s+says\s+(.+?)\s*$} $line -> says]} {
        } elseif {[regexp {^#case\s+corner\s+(\S+)\s*$} $line -> name]} {
            if {$corner ne ""} {
                dict set corners $corner $body
            }
            set corner $name
            set body ""
        } elseif {[regexp {^#case} $line]} {
            return [list 0 "unreadable case line: $line"]
        } else {
            append body $line "\n"
        }
    }
    if {$call eq "" || $expect eq ""} {
        return [list 0 "the case names no procedure or no answer"]
    }
    if {($expect eq "fail") != ($says ne "")} {
        return [list 0 "a case gives the words of its error exactly when it expects a failure"]
    }
    if {$corner ne ""} {
        dict set corners $corner $body
        set input $corners
    } else {
        set input $body
    }
    set status [catch {$call $input {*}$extra} got]
    if {$expect eq "fail"} {
        if {!$status} {
            return [list 0 "read a bad report without an error: $got"]
        }
        if {[string first $says $got] < 0} {
            return [list 0 "failed for another reason: $got"]
        }
        return [list 1 "failed as it must: $got"]
    }
    if {$status} {
        return [list 0 "reading failed: $got"]
    }
    if {[llength $expect] == 1} {
        if {![logic_same $got $expect]} {
            return [list 0 "read $got, expected $expect"]
        }
        return [list 1 "as expected"]
    }
    foreach {name want} $expect {
        if {![dict exists $got $name] || ![logic_same [dict get $got $name] $want]} {
            return [list 0 "read $got, expected $name = $want"]
        }
    }
    return [list 1 "as expected"]
}

# run the reset test on one register
proc judge_reset {path} {
    global env here
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^//\s*expect\s+unknown_outputs\s+above\s+0\s*$} $text]} {
        return [list 0 "the case expects nothing"]
    }
    set env(SIGNOFF_DIR) [file normalize [file join $here .. build tests logic [file rootname [file tail $path]]]]
    set bench [file normalize [file join $here .. tb test_register_reset_tb.sv]]
    if {[catch {
        set output [run_bench logic_reset test_register_reset_tb [list $bench $path]]
        bench_count $output unknown_outputs
    } got]} {
        return [list 0 "the reset test failed to run: $got"]
    }
    if {$got == 0} {
        return [list 0 "the reset test found no unknown output"]
    }
    return [list 1 "found $got unknown output bits"]
}

# judge a register case by its kind
proc judge_register {path} {
    if {[file extension $path] eq ".sv"} {
        return [judge_reset $path]
    }
    return [judge_logic $path]
}

run_cases logic {*.case *.sv} judge_register

# Model fits and bench procedures
# Each case is a Tcl script run from the project root that prints figures,
# with expect lines as the decks have.
proc judge_script {script} {
    global here
    set handle [open $script]
    set text [read $handle]
    close $handle
    if {[catch {read_expects $text #} found]} {
        return [list 0 $found]
    }
    lassign $found fails expects
    set old [pwd]
    cd [file join $here ..]
    set status [catch {exec tclsh $script 2>@1} output]
    cd $old
    if {$fails} {
        if {$status} {
            return [list 1 "failed as it must: [lindex [split [string trim $output] "\n"] 0]"]
        }
        return [list 0 "ran without an error on a bad input"]
    }
    if {$status} {
        return [list 0 "the script failed: [lindex [split [string trim $output] "\n"] 0]"]
    }
    return [check_expects $output $expects]
}

run_cases model *.tcl judge_script

if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
