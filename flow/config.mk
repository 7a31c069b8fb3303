export DESIGN_NAME = kimtrimsram_ctrl
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export VERILOG_TOP_PARAMS = COLUMNS 16 SETTLE_CYCLES 2
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# The flow repairs one corner unless it is given both. At 1.60 V the cold ss library is slower
# than the hot one (temperature inversion) and is the nearest to the macro's ss_cold. The cold
# ff library is the faster of the two at 1.95 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# Left to itself, buffer_ports picks a delay buffer (clkdlybuf4s15_1), which added 0.9 ns to CAL_HALF.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
