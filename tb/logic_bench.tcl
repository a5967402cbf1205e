#!/usr/bin/env tclsh
# Register bench

source [file join [pwd] tb icarus.tcl]

if {[catch {
    set output [run_bench logic_bench test_register_tb {tb/test_register_tb.sv rtl/test_register.sv}]
    set failures [bench_count $output failures {^(mismatch at|too few checks) }]
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}
puts stderr [string trimright $output]
puts "failures = $failures"
