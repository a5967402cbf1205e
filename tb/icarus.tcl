# Icarus bench runner

# Compile a bench from source and run it, giving back its output
proc run_bench {name top sources} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    foreach source $sources {
        if {![file isfile $source]} {
            error "missing source $source"
        }
    }
    file mkdir $env(SIGNOFF_DIR)
    set image [file join $env(SIGNOFF_DIR) $name.vvp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    file delete -force $image $log

    puts stderr "$name: compiling [join $sources { }]"
    if {[catch {exec iverilog -g2012 -Wall -o $image -s $top {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {$message ne ""} {
        puts stderr $message
    }
    if {![file isfile $image]} {
        error "iverilog wrote no image"
    }

    puts stderr "$name: running $top"
    set status [catch {exec timeout 600 vvp -n $image >$log 2>@1} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "vvp failed ($message): [lindex [split [string trim $output] "\n"] end]"
    }
    return $output
}

# Read the one count that a bench prints last
# A pattern, when given, matches one line for each counted item, and the
# number of such lines must equal the count.
proc bench_count {output name {pattern ""}} {
    set lines [split [string trimright $output] "\n"]
    if {[regexp -line {timed out} $output]} {
        error "the bench timed out"
    }
    set found [regexp -all -inline -line "^$name = (\\S*)\\s*$" $output]
    if {[llength $found] != 2} {
        error "expected one line '$name = N', found [expr {[llength $found] / 2}]"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "$name is not a count: $count"
    }
    set finish [lsearch -regexp $lines {\$finish called}]
    set last [lsearch -regexp $lines "^$name = "]
    if {$finish < 0 || $finish != $last + 1} {
        error "the bench did not finish right after printing $name"
    }
    if {$pattern ne "" && [regexp -all -line $pattern $output] != $count} {
        error "$name is $count but [regexp -all -line $pattern $output] lines match '$pattern'"
    }
    return $count
}
