export DESIGN_NAME = conversion_control
export PLATFORM    = sky130hd

export DESIGN_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES  = $(DESIGN_DIR)/../rtl/conversion_control.sv
export SDC_FILE       = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# small block, flat and mapped for area
export SYNTH_HIERARCHICAL = 0
export SYNTH_ARGS = -flatten
export ABC_AREA = 1

# port buffers, which otherwise default to a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Both views are the kit's coldest, at a supply just outside the channel's
# 1.71 V to 1.89 V. Cold is slower for the gates at 1.60 V and faster
# for the clock to output of the flip-flops, which sets every hold path here.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# run settings
export NUM_CORES = 2
export OR_SEED = 1
