# Phase generator through the stock ORFS flow on sky130hd
# BAGDEC_ROOT is the project's root, set by the caller.
export DESIGN_NAME     = phasegen
export DESIGN_NICKNAME = phasegen
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BAGDEC_ROOT)/rtl/phasegen_pkg.sv $(BAGDEC_ROOT)/rtl/phasegen.sv
export SDC_FILE      = $(BAGDEC_ROOT)/flow/phasegen.sdc

# the flow drops SDC_FILE before the post-tree hook, so it gets its own name
export PHASEGEN_SDC  = $(BAGDEC_ROOT)/flow/phasegen.sdc

# repair at both corners at once
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree runs in our own hook, so that the port budgets
# are taken again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAGDEC_ROOT)/flow/post_cts.tcl

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
