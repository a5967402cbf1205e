# Serial test register constraints

current_design test_register

# Clock the shift register at 100 MHz, the tester's rate
set frame_bits 7
set sck_period 10.0
create_clock -name sck -period $sck_period -waveform [list 0 [expr {$sck_period / 2}]] [get_ports sck]

# Load the frame on rising csb
# Frames are timed back to back, tighter than the tester procedure sends
# them: each frame is one sck period per bit and a gap of one, with csb
# rising 5 ns after the last rising sck and falling 5 ns before the next
# frame's first rising sck.
set frame_period [expr {($frame_bits + 1) * $sck_period}]
set csb_rise [expr {($frame_bits - 1) * $sck_period + 5.0}]
create_clock -name csb -period $frame_period -waveform [list $csb_rise [expr {$csb_rise + $sck_period}]] [get_ports csb]

# Propagate the clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Set margins and derates
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time the tester's sdi and rst_n from the falling sck
set_input_delay -clock sck -clock_fall -max 2.0 [get_ports {sdi rst_n}]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports {sdi rst_n}]

# Sample sdo on the next rising sck
set_output_delay -clock sck -max 5.0 [get_ports sdo]
set_output_delay -clock sck -min 0.0 [get_ports sdo]

# Time the fused code and the outputs to the tank against the frame clock
# fuse_code reaches code through the select mux, so this pair of delays also
# bounds that combinational path to the frame period less 20 ns.
set_input_delay -clock csb -max 10.0 [get_ports {fuse_code[*]}]
set_input_delay -clock csb -min 0.0 [get_ports {fuse_code[*]}]
set_output_delay -clock csb -max 10.0 [get_ports {code[*] gain[*] q_en test_en}]
set_output_delay -clock csb -min 0.0 [get_ports {code[*] gain[*] q_en test_en}]
