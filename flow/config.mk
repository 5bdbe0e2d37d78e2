# Awakey enrollment sequencer on sky130hd

export DESIGN_NAME = awakey_enroll
export DESIGN_NICKNAME = awakey_enroll
export PLATFORM = sky130hd

export VERILOG_FILES = $(AWAKEY_ROOT)/rtl/awakey_enroll.sv
export SDC_FILE = $(AWAKEY_ROOT)/flow/awakey_enroll.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Repair both timing corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The flow repairs after the tree in its own step, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AWAKEY_ROOT)/flow/post_cts.tcl
export AWAKEY_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 1
