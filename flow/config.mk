# ducat_seq on sky130hd

export DESIGN_NAME = ducat_seq
export PLATFORM    = sky130hd

flow_folder := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(flow_folder)/../rtl/ducat_seq.sv)
export SDC_FILE      = $(flow_folder)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# slow and fast corners
liberty_folder := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_folder)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_folder)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
