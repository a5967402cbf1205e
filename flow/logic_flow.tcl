#!/usr/bin/env tclsh
# Register through the stock flow

set root [pwd]
source [file join $root flow reports.tcl]

# Stop with a message on stderr
proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

# Run one tool into a log, and give back the log
proc run_logged {log seconds args} {
    puts stderr "logic_flow: running [file tail [lindex $args 0]], log in $log"
    set status [catch {exec timeout $seconds {*}$args >$log 2>@1} message]
    if {$status} {
        set tail [lrange [split [string trim [read_file $log]] "\n"] end-5 end]
        fail "[file tail [lindex $args 0]] failed ($message):\n[join $tail "\n"]"
    }
    return [read_file $log]
}

# Read a whole file
proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Check the environment and the tools
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad yosys timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]
set corners [dict create \
    slow [list [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib] \
              [file join $rules rules.openrcx.sky130A.max.calibre]] \
    fast [list [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib] \
              [file join $rules rules.openrcx.sky130A.min.calibre]]]
foreach path [list [file join $env(FLOW_HOME) Makefile] $config $sdc {*}[concat {*}[dict values $corners]]] {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
}

# Run the stock flow in a folder of its own
# The flow is started from that folder, so that nothing it writes by a
# relative path lands in the project or in FLOW_HOME.
set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
file delete -force $work
file mkdir $work
set start [clock seconds]
cd $work
run_logged [file join $work make.log] 1800 make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish
cd $root
puts stderr "logic_flow: flow finished in [expr {[clock seconds] - $start}] s"
set results [file join $work results sky130hd test_register base]
set reports [file join $work reports sky130hd test_register base]
set logs [file join $work logs sky130hd test_register base]
foreach name {6_final.odb 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# Count the violations of the routed layout
set env(REGISTER_RESULTS) $results
set checks [run_logged [file join $work route_check.log] 300 \
    openroad -exit -no_init -no_splash [file join $root flow route_check.tcl]]
if {![regexp -line {^route_check done$} $checks]} {
    fail "the route check stopped early"
}
if {[catch {
    set drc [drc_violations [read_file [file join $reports 5_route_drc.rpt]]]
    set drc_logged [route_log_violations [read_file [file join $logs 5_2_route.log]]]
    if {$drc != $drc_logged} {
        error "the DRC report lists $drc violations and the route log $drc_logged"
    }
    set antenna [antenna_violations $checks]
    set unrouted [unrouted_nets $checks]
} message]} {
    fail $message
}

# Time each corner alone on its own extraction
# The sessions run in the work folder, where the extractor leaves its files.
set env(REGISTER_SDC) $sdc
set logs_by_corner {}
cd $work
dict for {corner views} $corners {
    lassign $views env(REGISTER_LIB) env(REGISTER_RCX)
    set env(REGISTER_SPEF) [file join $work $corner.spef]
    set text [run_logged [file join $work timing_$corner.log] 300 \
        openroad -exit -no_init -no_splash [file join $root flow corner_timing.tcl]]
    if {![regexp -line {^corner_timing done$} $text]} {
        fail "the $corner timing session stopped early"
    }
    dict set logs_by_corner $corner $text
}
cd $root
if {[catch {timing_figures $logs_by_corner} figures]} {
    fail $figures
}

# Print the figures
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$drc + $antenna + $unrouted}]"
foreach name {setup_slack_ns hold_slack_ns setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns} {
    puts "$name = [dict get $figures $name]"
}
puts stderr "logic_flow: done in [expr {[clock seconds] - $start}] s"
