#!/bin/sh
# The sequencer's flow bench (signoff bench `flow`): the kit's stock OpenROAD flow ($FLOW_HOME,
# platform ihp-sg13g2, settings in flow/config.mk, constraints in flow/wake_seq.sdc) places,
# routes and finishes wake_seq in a run folder of its own. It starts from the gate netlist that
# the build's run of the same flow's synthesis step wrote (make rtl), the netlist that the
# benches simulate, so synthesis runs once. meas/flow_figures.py then reads the flow's reports
# and prints violations, setup_slack_ns, hold_slack_ns (worst over the slow and fast corners,
# 5 % derate) and netlist_differences (routed against simulated cells, buffers aside).
# Exits non-zero when the flow stops or a report is missing or unread.
# From the project's root: sh flow/run.sh [run folder]   (default $SIGNOFF_DIR, or build/flow)
set -eu
ROOT=$(pwd)
OUT=${1:-${SIGNOFF_DIR:-build/flow}}
NETLIST=$ROOT/build/rtl/flow/results/ihp-sg13g2/wake_seq/base/1_2_yosys.v

die() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME (the OpenROAD flow) is not set"
[ -s "$NETLIST" ] || die "no synthesised netlist $NETLIST (make rtl)"
mkdir -p "$OUT"
RUN=$(cd "$OUT" && pwd)/orfs
case "$RUN/" in "$(cd "$FLOW_HOME" && pwd)"/*) die "the run folder $RUN is inside FLOW_HOME" ;; esac
rm -rf "$RUN"
mkdir -p "$RUN"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$RUN" \
    SYNTH_NETLIST_FILES="$NETLIST" finish > "$RUN/flow.log" 2>&1 \
    || { tail -n 30 "$RUN/flow.log" >&2; die "the flow stopped (log: $RUN/flow.log)"; }
grep -E '^[0-9]_[0-9a-z_]+ +[0-9]+ ' "$RUN/flow.log" | tail -n 20 || true

python3 meas/flow_figures.py "$RUN" --synth "$NETLIST"
