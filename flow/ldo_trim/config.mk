# ldo_trim on the kit's stock OpenROAD flow
export DESIGN_NAME = ldo_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_trim.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ldo_trim/ldo_trim.sdc

# die tall enough for the sel pins, which line up with the multiplexer's in the divider's drawing
include $(PROJECT_ROOT)/build/trim/area.mk
export IO_CONSTRAINTS = $(PROJECT_ROOT)/build/trim/pins.tcl
export PLACE_DENSITY = 0.5

# fewest cells: area mapping and no port buffers
export ABC_AREA = 1
export DONT_BUFFER_PORTS = 1

# repair and report at the kit's slow and fast Liberty, as the sign-off times them
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export OR_SEED = 7
export NUM_CORES = 2
