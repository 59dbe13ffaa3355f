export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

# the stage's own netlist from rtl/synth.tcl, placed and routed as it is simulated
export VERILOG_FILES = $(FLOW_DIR)../rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(SEQUENCER_NETLIST)
export SDC_FILE = $(FLOW_DIR)constraint.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
