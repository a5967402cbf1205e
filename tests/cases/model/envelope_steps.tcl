# Envelope of three levels after a start time
# Level 0 holds to 100 ns + 50 ns, each step takes 1 ns, and the last level
# runs on 10 ns past its window.
# expect points 12 0
# expect first_step 1.5e-7 1e-15
# expect last_time 2.6e-7 1e-15
source benches/command.tcl
set text [envelope {1 2 3} 20e-9 30e-9 100e-9]
puts "points = [llength $text]"
puts "first_step = [lindex $text 2]"
puts "last_time = [lindex $text end-1]"
