# Flow report readers

# Count the violations in a detailed-route DRC report
proc drc_violations {text} {
    set count 0
    set state type
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*violation type:\s*\S} $line]} {
            if {$state ne "type"} {
                error "DRC report line $number: a violation starts before the last one ends"
            }
            incr count
            set state srcs
        } elseif {[regexp {^\s*srcs:} $line]} {
            if {$state ne "srcs"} {
                error "DRC report line $number: sources out of place"
            }
            set state bbox
        } elseif {[regexp {^\s*comment:} $line]} {
            if {$state ne "bbox"} {
                error "DRC report line $number: comment out of place"
            }
        } elseif {[regexp {^\s*bbox = \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) - \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) on Layer \S+\s*$} $line]} {
            if {$state ne "bbox"} {
                error "DRC report line $number: box out of place"
            }
            set state type
        } else {
            error "DRC report line $number is not understood: $line"
        }
    }
    if {$state ne "type"} {
        error "DRC report ends inside a violation"
    }
    return $count
}

# Read the violation count of the router's last iteration from its log
proc route_log_violations {text} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
    if {[llength $counts] == 0} {
        error "the route log gives no violation count"
    }
    return [lindex $counts end]
}

# Count the nets that break the antenna rule
proc antenna_violations {text} {
    set nets [regexp -all -inline -line {Found (\d+) net violations\.} $text]
    set pins [regexp -all -inline -line {Found (\d+) pin violations\.} $text]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "expected one antenna check, found [expr {[llength $nets] / 2}] net counts and [expr {[llength $pins] / 2}] pin counts"
    }
    set net_count [lindex $nets 1]
    set pin_count [lindex $pins 1]
    if {($net_count == 0) != ($pin_count == 0)} {
        error "the antenna check gives $net_count nets but $pin_count pins"
    }
    return $net_count
}

# Count the nets left unrouted
proc unrouted_nets {text} {
    if {![regexp -line {^design_is_routed = ([01])$} $text -> routed]} {
        error "the route check gives no verdict"
    }
    set count [regexp -all -line {Net \S+ is not routed\.} $text]
    if {$routed && $count > 0} {
        error "the design is called routed with $count nets not routed"
    }
    if {!$routed && $count == 0} {
        error "the design is called unrouted but no net is named"
    }
    return $count
}

# Read the worst setup and hold slack of one corner's timing log
proc corner_slacks {text} {
    if {![regexp {check_setup begin\n(.*?)check_setup end\n} $text -> problems]} {
        error "the timing log has no check_setup section"
    }
    if {[string trim $problems] ne ""} {
        error "check_setup: [lindex [split [string trim $problems] "\n"] 0]"
    }
    set slacks {}
    foreach {check side} {setup max hold min} {
        set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "expected one worst $check slack, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "worst $check slack is not a number: $value"
        }
        dict set slacks $check $value
    }
    return $slacks
}

# Give the worst slacks over the corners, and each corner's own
proc timing_figures {logs} {
    if {[dict size $logs] == 0} {
        error "no corner was timed"
    }
    set figures {}
    foreach check {setup hold} {
        set worst {}
        dict for {corner text} $logs {
            set value [dict get [corner_slacks $text] $check]
            dict set figures ${check}_slack_${corner}_ns $value
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        dict set figures ${check}_slack_ns $worst
    }
    return $figures
}
