#!/bin/sh
# The sequencer's flow bench (signoff bench `flow`): it judges the build's own run of the kit's
# stock OpenROAD flow (make rtl, in build/rtl/flow: synthesis to the routed GDS, settings in
# flow/config.mk, constraints in flow/wake_seq.sdc), so the flow runs once and the figures belong
# to the netlist and GDS that the macro uses. meas/flow_figures.py reads the flow's reports and
# prints violations, setup_slack_ns, hold_slack_ns (worst over the slow and fast corners, 5 %
# derate) and netlist_differences (placed cells with devices against the cells that the benches
# simulate, build/rtl/wake_seq.spice, with no cell allowed on one side only).
# Exits non-zero when the run is missing or older than its sources, or a report is missing or
# unread. From the project's root: sh flow/run.sh
set -eu
RUN=build/rtl/flow
FINAL=$RUN/results/ihp-sg13g2/wake_seq/base/6_final.v
SPICE=build/rtl/wake_seq.spice

die() { echo "flow: $*" >&2; exit 1; }
[ -s "$FINAL" ] || die "no routed netlist $FINAL (make rtl)"
[ -s "$SPICE" ] || die "no simulated netlist $SPICE (make rtl)"
for source in rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc flow/pdn.tcl flow/pins.tcl; do
    if [ "$source" -nt "$FINAL" ]; then die "$source is newer than the flow's run (make rtl)"; fi
done
if [ "$FINAL" -nt "$SPICE" ]; then die "$SPICE is older than the routed netlist (make rtl)"; fi

grep -E '^[0-9]_[0-9a-z_]+ +[0-9]+ ' "$RUN/flow.log" | tail -n 20 || true
python3 meas/flow_figures.py "$RUN" --spice "$SPICE"
