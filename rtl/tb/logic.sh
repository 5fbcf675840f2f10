#!/bin/sh
# The sequencer's logic bench (signoff bench `logic`): Icarus (iverilog -g2012) runs the
# self-checking bench rtl/tb/tb_wake_seq.sv and the reset test rtl/tb/tb_reset.sv, each on two
# views of wake_seq: its RTL, and the flow's routed gate netlist (make rtl, the netlist that the
# benches simulate, with its clock-tree, hold and port buffers) with the kit's cell models.
# Icarus cannot read the cells' specify blocks (all their delays are 0), so a functional copy
# without them is written into the run folder, each cell's delayed_X (the timing checks' copies
# of its pins) read as X itself.
# Prints per view, then the sums that the rows judge:
#   failures = N         failed checks of tb_wake_seq
#   unknown_outputs = N  outputs (rst, READY) found X or Z by tb_reset
# Exits non-zero when a view cannot be compiled or run, or prints no figure.
# From the project's root: sh rtl/tb/logic.sh [run folder]   (default $SIGNOFF_DIR, or build/logic)
set -eu
OUT=${1:-${SIGNOFF_DIR:-build/logic}}
NETLIST=build/rtl/flow/results/ihp-sg13g2/wake_seq/base/6_final.v
CELLS=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$OUT"

die() { echo "logic: $*" >&2; exit 1; }
[ -s "$NETLIST" ] || die "no gate netlist $NETLIST (make rtl)"
[ -s "$CELLS/sg13g2_stdcell.v" ] && [ -s "$CELLS/sg13g2_udp.v" ] || die "no cell models in $CELLS"
sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' \
    -e 's/delayed_\([A-Za-z0-9_]*\)/\1/g' "$CELLS/sg13g2_stdcell.v" > "$OUT/cells.v"

# figure NAME LOG: the number that LOG prints as "NAME = N", or stop
figure() {
    v=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$v" ] || die "$2 printed no $1"
    echo "$v"
}

fail_sum=0
unknown_sum=0
for view in rtl netlist; do
    if [ $view = rtl ]; then
        dut="rtl/wake_seq.sv"; defs="-DWAKE_SEQ_RTL"
    else
        dut="$NETLIST $OUT/cells.v $CELLS/sg13g2_udp.v"; defs=""
    fi
    for tb in tb_wake_seq tb_reset; do
        # the benches first: their timescale (1 ns / 1 ps) holds for the files after them
        # shellcheck disable=SC2086
        iverilog -g2012 -Wall -Wno-timescale $defs -s $tb -o "$OUT/${tb}_$view.vvp" \
            rtl/tb/analog_model.sv rtl/tb/$tb.sv $dut > "$OUT/${tb}_$view.build.log" 2>&1 \
            || { cat "$OUT/${tb}_$view.build.log" >&2; die "$tb ($view) does not compile"; }
        vvp -n "$OUT/${tb}_$view.vvp" > "$OUT/${tb}_$view.log" 2>&1 \
            || { tail -n 20 "$OUT/${tb}_$view.log" >&2; die "$tb ($view) did not run"; }
        grep -E '^(FAIL|UNKNOWN)' "$OUT/${tb}_$view.log" | head -n 10 || true
    done
    f=$(figure failures "$OUT/tb_wake_seq_$view.log")
    c=$(figure checks "$OUT/tb_wake_seq_$view.log")
    u=$(figure unknown_outputs "$OUT/tb_reset_$view.log")
    [ "$c" -gt 0 ] || die "tb_wake_seq ($view) made no check"
    echo "checks_$view = $c"
    echo "failures_$view = $f"
    echo "unknown_outputs_$view = $u"
    fail_sum=$((fail_sum + f))
    unknown_sum=$((unknown_sum + u))
done
echo "failures = $fail_sum"
echo "unknown_outputs = $unknown_sum"
