# chala_trim on sky130hd, timed at the slow and fast corners
here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
root := $(patsubst %/,%,$(dir $(here)))

export DESIGN_NAME = chala_trim
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(root)/rtl/chala_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(here)/chala_trim.sdc

# Floorplan
# The die is larger than the cells need because the platform's met4 and
# met5 straps sit on a 27 um pitch, and a smaller die leaves no strap.
export DIE_AREA     = 0 0 80 80
export CORE_AREA    = 10 10 70 70
export PLACE_DENSITY = 0.45

# Corners
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair and routing
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 42

export POST_FINAL_REPORT_TCL = $(here)/corners.tcl
