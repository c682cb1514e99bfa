export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export GRITTA_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export GRITTA_ROOT     := $(patsubst %/,%,$(dir $(GRITTA_FLOW_DIR)))

# SOURCES
export VERILOG_FILES      = $(GRITTA_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GRITTA_FLOW_DIR)/constraint.sdc

# CORNERS
# Slow is hot at low supply and fast is cold at high supply, so both lie beyond
# the column's own range of 1.71 to 1.89 V and -20 to 85 C.
export LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
# Repair after the tree is done in our own step, with the SDC sourced again on
# the built tree (SDC_FILE is unset by then, so the path goes under our name).
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GRITTA_FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# REPORTS
export POST_FINAL_REPORT_TCL = $(GRITTA_FLOW_DIR)/corner_slack.tcl
