# fpd_seq (the FOYPD row sequencer) through the kit's stock ORFS flow, platform ihp-sg13g2.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh sets WORK_HOME (under build/)
# and NUM_CORES, so the flow writes nothing into $(FLOW_HOME) or the tree outside build/.
# The flow's own `make lvs` checks nothing as installed: the platform names no KLAYOUT_LVS_FILE,
# so it writes "LVS not supported on this platform" and exits 0. run.sh leaves it out; the flow's
# DRC step (`make drc`, KLayout) and the kit's KLayout DRC run on the routed GDS.
FOYPD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = fpd_seq
export DESIGN_NICKNAME = fpd_seq
export PLATFORM = ihp-sg13g2

# SystemVerilog (always_ff, logic, a function): Yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FOYPD_FLOW)/../rtl/fpd_seq.sv
export SDC_FILE = $(FOYPD_FLOW)/constraint.sdc

# Floorplan: about 180 cells after synthesis (2,700 um^2). 25 % utilisation leaves the router
# free room; the platform's 17.5 um core margin holds its power rings. No macros, no pads.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Repair at both library corners (slow 1.08 V 125 C, fast 1.32 V -40 C): the stock flow repairs
# one corner unless CORNERS names both. The platform's SLOW_LIB_FILES and FAST_LIB_FILES hold the
# standard cells' views; no macros here.
export CORNERS = slow fast
# Hold repaired 0.1 ns past zero, so the sign-off timing (flow/sta.tcl, one corner at a time,
# after extraction) keeps a margin over the flow's own estimate.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree: the Liberty's fanout limit of 8 binds the tree too, so leaf clusters of 8 at most,
# and a buffer every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-Metal5) and a global
# routing layer adjustment of 0.3.
export MAKE_TRACKS = $(FOYPD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(FOYPD_FLOW)/fastroute.tcl

# Fill cells only, no decap cells (placed before detailed routing, these are clean). No metal
# fill (USE_FILL): density is the finished chip's rule, met by the chip's fill; on this block the
# flow's fill reaches 14-24 % on Metal2-Metal5 against the deck's 35 % global floor.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
