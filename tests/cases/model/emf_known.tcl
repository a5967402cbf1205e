# EMF of a tone's available power from 100 ohm, and back
# -50 dBm is 10 nW, so the EMF is sqrt(8 x 100 x 10 nW) = 2.8284 mV.
# expect volts 2.8284e-3 1e-7
# expect dbm -50 1e-9
source benches/command.tcl
set volts [emf -50]
puts "volts = $volts"
puts "dbm = [emf_dbm $volts]"
