# Routed register checks

# Check the inputs
if {![info exists ::env(REGISTER_RESULTS)] || ![file isdirectory $::env(REGISTER_RESULTS)]} {
    puts "route_check: REGISTER_RESULTS is not set or names no folder"
    exit 1
}

# Load the routed layout
read_db [file join $::env(REGISTER_RESULTS) 6_final.odb]

# Check antennas and unrouted nets on the final layout
check_antennas
puts "design_is_routed = [design_is_routed -verbose]"
puts "route_check done"
