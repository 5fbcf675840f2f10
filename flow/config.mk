# The wake-up sequencer (rtl/wake_seq.sv) through the kit's stock OpenROAD flow, platform
# ihp-sg13g2. Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; WORK_HOME is the caller's run folder
# (build/rtl/flow for the synthesis step of the build, the bench's own folder for the whole flow).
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

# Eleven cells: a fixed 60 x 60 um core, with room around it for the platform's power rings
# and one of its TopMetal1 stripes (pitch 75.6 um) across it.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.30

# Fanout limit 8 binds the clock tree (leaves of at most 8, a buffer distance for the root);
# fill without decap cells.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread: the machine is shared with ngspice runs.
export NUM_CORES = 1
