# Serial test register on sky130hd

REGISTER_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = test_register
export DESIGN_NICKNAME = test_register
export PLATFORM = sky130hd

export VERILOG_FILES = $(REGISTER_HOME)/rtl/test_register.sv
export SDC_FILE = $(REGISTER_HOME)/flow/constraint.sdc

# Name the SDC again for the repair after the clock tree, where SDC_FILE is unset
export REGISTER_SDC = $(SDC_FILE)

# Size the floorplan for the power stripes
# The core is about 18 % filled. It is kept wide enough that the platform's
# met4 and met5 stripes, 27 um apart, cross it twice in each direction.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.35

# Repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing once the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(REGISTER_HOME)/flow/post_cts.tcl
