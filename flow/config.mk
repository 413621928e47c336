# ORFS design configuration of the March C- controller on ihp-sg13g2. Read by flow/run.sh, which
# sets MARCH_ROOT (the project's root) and runs ORFS's Makefile with DESIGN_CONFIG = this file.
export DESIGN_NAME     = march_cminus
export DESIGN_NICKNAME = march_cminus
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MARCH_ROOT)/rtl/march_cminus.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MARCH_ROOT)/flow/constraint.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then): flow/post_cts.tcl
export MARCH_SDC          = $(MARCH_ROOT)/flow/constraint.sdc

# Timing at both Liberty corners of the kit's cells: slow 1.08 V 125 C, fast 1.32 V -40 C (the
# platform's SLOW_LIB_FILES and FAST_LIB_FILES), repaired at both
export CORNERS = slow fast
# hold repaired with 0.1 ns to spare, so the routed wires' hold slack stays positive
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# about 130 cells: a small core, the platform's 17.5 um margin holds the power rings
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree: leaves of at most 8 sinks, a buffer every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# repair after the tree in POST_CTS_TCL, with the SDC sourced again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MARCH_ROOT)/flow/post_cts.tcl

# routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a layer
# adjustment of 0.3 for the global router
export MAKE_TRACKS   = $(MARCH_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(MARCH_ROOT)/flow/fastroute.tcl

# fill without decap cells: placed before detailed routing they are clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
