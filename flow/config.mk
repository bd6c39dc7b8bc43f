# Self-test sequencer on sky130hd

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/selftest.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# A few tens of cells. The die holds two met4 and two met5 straps of the stock grid.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# Slow and fast Liberty, both repaired
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree with the SDC read again, so that port delays count from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SELFTEST_SDC = $(SDC_FILE)
