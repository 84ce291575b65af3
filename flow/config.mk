# aitrx_selftest through the stock ORFS flow on ihp-sg13g2. flow/run.sh runs it.
export DESIGN_NAME     = aitrx_selftest
export DESIGN_NICKNAME = aitrx_selftest
export PLATFORM        = ihp-sg13g2

# this folder and the project root, from the path ORFS was given
export AITRX_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AITRX_ROOT            := $(patsubst %/,%,$(dir $(AITRX_FLOW_DIR)))

export VERILOG_FILES      = $(AITRX_ROOT)/rtl/aitrx_selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AITRX_FLOW_DIR)/constraint.sdc
# the SDC again after the tree (POST_CTS_TCL): ORFS unsets SDC_FILE by then
export AITRX_SDC          = $(SDC_FILE)

# both Liberty corners through repair (one corner repairs one corner only)
export CORNERS = slow fast
# ns: hold repaired to 50 ps, for the move from placement to routed parasitics
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 binds the tree: 8 sinks a leaf buffer at most
export CTS_CLUSTER_SIZE = 8
# um between root buffers: mid of the 50 to 200 that serve on this kit
export CTS_BUF_DISTANCE = 100
# port budgets follow the tree: timing repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AITRX_FLOW_DIR)/post_cts.tcl

# tracks on the cells' 0.48 x 0.42 grid; 0.3 layer adjustment
export MAKE_TRACKS   = $(AITRX_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(AITRX_FLOW_DIR)/fastroute.tcl

# no decap: fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a few hundred cells: a small core, loose enough to route clean at once; the
# core ring takes the platform's 17.5 um margin
export CORE_UTILIZATION = 40
# above the utilisation: room for repair buffers
export PLACE_DENSITY = 0.60
