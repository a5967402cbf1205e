#!/usr/bin/env tclsh
# Register reset test

source [file join [pwd] tb icarus.tcl]

if {[catch {
    set output [run_bench logic_reset test_register_reset_tb {tb/test_register_reset_tb.sv rtl/test_register.sv}]
    set unknown [bench_count $output unknown_outputs]
} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}
puts stderr [string trimright $output]
puts "unknown_outputs = $unknown"
