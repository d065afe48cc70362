# wq_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2).
# Read by flow/run.sh, which sets WQ_ROOT (the project's root) and WORK_HOME (build/flow).
export DESIGN_NAME     = wq_ctrl
export DESIGN_NICKNAME = wq_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(WQ_ROOT)/rtl/wq_ctrl.sv
export SDC_FILE      = $(WQ_ROOT)/flow/constraint.sdc
# the SDC again for POST_CTS_TCL, by which time SDC_FILE is unset
export WQ_SDC        = $(WQ_ROOT)/flow/constraint.sdc
# the controller is SystemVerilog (enum, functions, casts): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# repair and time at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
export CORNERS = slow fast
# hold repaired with 0.1 ns to spare (the SDC's uncertainty aside)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# a few hundred cells: 35% utilisation leaves room for the hold buffers
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# clock tree: Liberty's fanout limit of 8 binds it, so clusters of 8 at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# timing repaired after the tree against the propagated clock (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WQ_ROOT)/flow/post_cts.tcl

# routing tracks on the cells' grid and a lighter layer adjustment: a third of the routing time
export MAKE_TRACKS   = $(WQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(WQ_ROOT)/flow/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
