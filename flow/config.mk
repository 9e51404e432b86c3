# mode_sequencer on the stock OpenROAD flow, sky130hd
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = mode_sequencer
export DESIGN_NICKNAME = mode_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/mode_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/mode_sequencer.sdc

# The flow would take the SDC's first period, in ns, as ABC's delay target in ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Timing corners
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# The default 1 um core margin puts the power grid's met3 vias within spacing of the met3 pins on
# the east and west edges, which detailed routing never clears.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 5
export PLACE_DENSITY    = 0.55

# Repair
# The flow drops SDC_FILE before the clock tree stage, so the hook finds the constraints under
# their own name. They are read again once the tree is built, so that the port delays count from
# the registers' mean clock arrival, and timing is repaired only then.
export SEQUENCER_SDC          = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/final_report.tcl
