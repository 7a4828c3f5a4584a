export DESIGN_NAME = sw_encoder
export DESIGN_NICKNAME = sw_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sw_encoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sw_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# about 740 um2 of cells after repair, 20% of the 60 um square core
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# the cold libraries are the worse of each pair, slower at ss and faster at ff
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
