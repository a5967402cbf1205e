# Routed register at one corner

# Check the inputs
foreach name {REGISTER_RESULTS REGISTER_LIB REGISTER_SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "corner_timing: $name is not set or names no file"
        exit 1
    }
}
set results $::env(REGISTER_RESULTS)

# Load the routed layout with this corner alone
read_db [file join $results 6_final.odb]
read_liberty $::env(REGISTER_LIB)
set ::clock_tree_built 1
read_sdc $::env(REGISTER_SDC)
read_spef [file join $results 6_final.spef]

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
