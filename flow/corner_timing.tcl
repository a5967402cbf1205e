# Routed register at one corner

# Check the inputs
foreach name {REGISTER_RESULTS REGISTER_LIB REGISTER_SDC REGISTER_RCX} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "corner_timing: $name is not set or names no file"
        exit 1
    }
}
if {![info exists ::env(REGISTER_SPEF)] || $::env(REGISTER_SPEF) eq ""} {
    puts "corner_timing: REGISTER_SPEF is not set"
    exit 1
}
set results $::env(REGISTER_RESULTS)

# Load the routed layout with this corner alone
read_db [file join $results 6_final.odb]
read_liberty $::env(REGISTER_LIB)
set ::clock_tree_built 1
read_sdc $::env(REGISTER_SDC)

# Extract the wiring with this corner's RC rules
# The flow's own extraction has one set of rules for both corners, so the
# kit's minimum and maximum rules are read here instead.
puts "corner_timing: extracting with [file tail $::env(REGISTER_RCX)]"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REGISTER_RCX)
write_spef $::env(REGISTER_SPEF)
if {![file exists $::env(REGISTER_SPEF)] || [file size $::env(REGISTER_SPEF)] == 0} {
    puts "corner_timing: the extraction wrote no parasitics"
    exit 1
}
read_spef $::env(REGISTER_SPEF)

# Apply the sign-off derate whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List unclocked or unconstrained paths
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the paths and the worst slacks
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "corner_timing done"
