#!/usr/bin/env python3
"""Figures of the sequencer's OpenROAD flow run, read from the flow's own reports.

    python3 meas/flow_figures.py RUN [--synth NETLIST] [--design wake_seq]

RUN is the flow's WORK_HOME (flow/run.sh). Read there, under logs/ihp-sg13g2/DESIGN/base/:
5_2_route.json (detailed routing) and 6_report.json (the finish stage, timed at every corner of
CORNERS with the SDC's derate). Prints:

    violations = N        detailed routing's DRC errors + nets that break the antenna rule after
                          routing + max slew, max capacitance and max fanout violators at finish
    setup_slack_ns = X    worst setup slack at finish, over all corners
    hold_slack_ns = X     worst hold slack at finish, over all corners
    netlist_differences = N   with --synth (the synthesised netlist that the benches simulate):
                          its cells that the routed netlist (results/.../6_final.v) lacks or holds
                          as another cell, and routed cells that are neither its own nor buffers,
                          delay cells, clock-tree cells, ties, fill, decap or taps

Exits 1 with a message, printing no figure, when a report is missing, a figure is absent or not
a number, or a netlist holds no cell.
"""
import argparse
import json
import math
import os
import re
import sys

PLATFORM = "ihp-sg13g2"

ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
DRV_KEYS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout"]
SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"

# Cells the flow may add: port, repair and hold buffers and delay cells, clock-tree buffers,
# ties duplicated per load, fill, decap and taps; and the clock tree's dummy loads, inverters
# named clkload*.
ADDED_TYPES = re.compile(r"sg13g2_(buf|dlygate|tiehi|tielo|fill|decap|tap)\w*$")
ADDED_NAMES = re.compile(r"clkload\d+$")
TIES = ("sg13g2_tiehi", "sg13g2_tielo")


class FlowError(Exception):
    pass


def read_metrics(path, keys):
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise FlowError(f"cannot read {path}: {e.strerror}")
    except json.JSONDecodeError as e:
        raise FlowError(f"{path} is not JSON: {e}")
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    out = {}
    for k in keys:
        if k not in data:
            raise FlowError(f"{path} has no {k}")
        v = data[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FlowError(f"{path}: {k} = {v!r} is not a number")
        out[k] = v
    return out


def cells(path):
    """{instance: cell type} of every sg13g2 cell in a flat gate-level Verilog netlist."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise FlowError(f"cannot read {path}: {e.strerror}")
    text = re.sub(r"\(\*.*?\*\)|/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    found = {}
    for m in re.finditer(r"(?m)^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", text):
        name = m.group(2).lstrip("\\")
        if name in found:
            raise FlowError(f"{path}: instance {name} twice")
        found[name] = m.group(1)
    if not found:
        raise FlowError(f"{path} holds no sg13g2 cell")
    return found


def netlist_differences(synth, routed):
    """Differences (messages) between the synthesised and the routed netlist, buffers aside."""
    diffs = []
    for name, cell in sorted(synth.items()):
        if cell.startswith(TIES):
            continue  # the flow renames and duplicates ties
        if name not in routed:
            diffs.append(f"{name} ({cell}) is not in the routed netlist")
        elif routed[name] != cell:
            diffs.append(f"{name} is {cell} synthesised, {routed[name]} routed")
    for name, cell in sorted(routed.items()):
        if name in synth or ADDED_TYPES.match(cell) or ADDED_NAMES.match(name):
            continue
        diffs.append(f"{name} ({cell}) is in the routed netlist only")
    return diffs


def figures(run, design, synth_path=None):
    logs = os.path.join(run, "logs", PLATFORM, design, "base")
    route = read_metrics(os.path.join(logs, "5_2_route.json"), ROUTE_KEYS)
    fin = read_metrics(os.path.join(logs, "6_report.json"), DRV_KEYS + [SETUP_KEY, HOLD_KEY])
    for k in ROUTE_KEYS + DRV_KEYS:
        v = route.get(k, fin.get(k))
        if v < 0 or v != int(v):
            raise FlowError(f"{k} = {v} is not a count")
    out = [("violations", int(sum(route.values()) + sum(fin[k] for k in DRV_KEYS))),
           ("setup_slack_ns", fin[SETUP_KEY]),
           ("hold_slack_ns", fin[HOLD_KEY])]
    notes = []
    if synth_path:
        routed = cells(os.path.join(run, "results", PLATFORM, design, "base", "6_final.v"))
        notes = netlist_differences(cells(synth_path), routed)
        out.append(("netlist_differences", len(notes)))
    return out, notes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the flow's WORK_HOME")
    ap.add_argument("--synth", help="the synthesised netlist the benches simulate")
    ap.add_argument("--design", default="wake_seq")
    args = ap.parse_args(argv)
    try:
        out, notes = figures(args.run, args.design, args.synth)
    except FlowError as e:
        print(f"flow_figures: error: {e}", file=sys.stderr)
        return 1
    for n in notes:
        print(f"netlist: {n}")
    for name, value in out:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
