# The wake-up sequencer (rtl/wake_seq.sv) through the kit's stock OpenROAD flow, platform
# ihp-sg13g2. Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; WORK_HOME is the build's run folder
# (build/rtl/flow), which holds every step from synthesis to the routed GDS.
FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/wake_seq.sv
export SDC_FILE      = $(FLOW_PROJECT)/flow/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang
# The same netlist from the same sources: no source paths in the netlist's attributes.
export SYNTH_REPEATABLE_BUILD = 1

# Repaired and reported at both corners of the kit's Liberty (slow 1.08 V 125 C, fast 1.32 V
# -40 C); the 5 % derate is in the SDC. Hold is repaired to 50 ps over zero, so that the slack
# reported after routing's extraction stays positive.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# About sixteen cells once routed (about 355 um2): seven rows of 56 sites, half full, on a die of
# 30.72 x 34.02 um with one row height free above and below the rows for the pins' wires. Our own
# grid has no rings: the rows' rails and one Metal2 strap a net (flow/pdn.tcl). The signal pins
# are fixed on the south edge (flow/pins.tcl).
export DIE_AREA  = 0 0 30.72 34.02
export CORE_AREA = 1.92 3.78 28.80 30.24
export PLACE_DENSITY = 0.65
export PDN_TCL = $(FLOW_PROJECT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(FLOW_PROJECT)/flow/pins.tcl

# Fanout limit 8 binds the clock tree (leaves of at most 8, a buffer distance for the root);
# fill without decap cells.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread: the machine is shared with ngspice runs.
export NUM_CORES = 1
