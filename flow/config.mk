export DESIGN_NAME = cal_sar
export PLATFORM    = sky130hd

PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(abspath $(PROJECT_FLOW)/../rtl/cal_sar.sv)
export SDC_FILE      = $(PROJECT_FLOW)/cal_sar.sdc

# floorplan
# about a hundred cells fill half of this core, which is wide enough for two of
# the platform's met4 and met5 straps (27 um pitch) each way
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# corners
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold is repaired to 0.1 ns, to cover the step from estimated to extracted parasitics
export HOLD_SLACK_MARGIN = 0.1
