export DESIGN_NAME = tp_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/tp_sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2

# timing repair at both corners
CELL_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBERTY)__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBERTY)__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
