#!/usr/bin/env python3
"""Figures of the sequencer's OpenROAD flow run, read from the flow's own reports.

    python3 meas/flow_figures.py RUN [--spice SIMULATED] [--cells KIT_SPICE] [--design wake_seq]

RUN is the flow's WORK_HOME (build/rtl/flow, written by make rtl). Read there, under
logs/ihp-sg13g2/DESIGN/base/: 5_2_route.json (detailed routing) and 6_report.json (the finish
stage, timed at every corner of CORNERS with the SDC's derate). Prints:

    violations = N        detailed routing's DRC errors + nets that break the antenna rule after
                          routing + max slew, max capacitance and max fanout violators at finish
    setup_slack_ns = X    worst setup slack at finish, over all corners
    hold_slack_ns = X     worst hold slack at finish, over all corners
    netlist_differences = N   with --spice (the subcircuit DESIGN that the benches simulate):
                          cells placed in the routed layout (results/.../6_final.def, every
                          component, fill and decap included) that hold devices in the kit's SPICE
                          but are not simulated or are simulated as another cell, and simulated
                          cells that are not placed. Only cells whose kit subcircuit holds no
                          device (fill) may be placed and not simulated.

Exits 1 with a message, printing no figure, when a report is missing, a figure is absent or not
a number, a netlist holds no cell or cannot be read, or a placed cell is not in the kit's SPICE.
"""
import argparse
import glob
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

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"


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


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowError(f"cannot read {path}: {e.strerror}")


def spice_key(name):
    """An instance's name as the SPICE netlist writes it, without its X (rtl/v2spice.py)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def kit_devices(spice_dir):
    """{cell: number of element lines in its subcircuit} from the kit's SPICE files."""
    paths = sorted(glob.glob(os.path.join(spice_dir, "*.spi*")))
    if not paths:
        raise FlowError(f"no SPICE file (*.spi*) of the standard cells in {spice_dir}")
    devices, cell = {}, None
    for path in paths:
        for line in spice_lines(read_text(path)):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt" and len(words) > 1:
                cell = words[1]
                devices[cell] = 0
            elif key == ".ends":
                cell = None
            elif cell and key[0].isalpha():
                devices[cell] += 1
    if not devices:
        raise FlowError(f"no subcircuit in the SPICE files of {spice_dir}")
    return devices


def placed_cells(path):
    """{instance: cell} of every component of a DEF file."""
    text = read_text(path)
    m = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.S | re.M)
    if not m:
        raise FlowError(f"{path} has no COMPONENTS section")
    found = {}
    for statement in m.group(2).split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise FlowError(f"{path}: cannot read the component {' '.join(words[:4])!r}")
        name = words[1].replace("\\", "")
        if name in found:
            raise FlowError(f"{path}: component {name} twice")
        found[name] = words[2]
    if len(found) != int(m.group(1)):
        raise FlowError(f"{path}: {len(found)} components, the section says {m.group(1)}")
    if not found:
        raise FlowError(f"{path} places no cell")
    return found


def simulated_cells(path, design):
    """{instance key: (instance, cell)} of the subcircuit DESIGN in a SPICE netlist."""
    found, inside, closed = {}, False, False
    for line in spice_lines(read_text(path)):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == design.lower():
            inside = True
        elif inside and key == ".ends":
            inside, closed = False, True
        elif inside and key.startswith("x"):
            cell = [w for w in words if "=" not in w][-1]
            name = words[0][1:]
            if name.lower() in found:
                raise FlowError(f"{path}: instance {words[0]} twice")
            found[name.lower()] = (name, cell)
        elif inside:
            raise FlowError(f"{path}: {words[0]} is not a cell instance of {design}")
    if not closed:
        raise FlowError(f"{path} has no whole subcircuit {design}")
    if not found:
        raise FlowError(f"{path}: subcircuit {design} holds no cell")
    return found


def netlist_differences(placed, simulated, devices):
    """Differences (messages) between the placed cells with devices and the simulated cells."""
    routed = {}
    for name, cell in placed.items():
        if cell not in devices:
            raise FlowError(f"placed cell {name} ({cell}) is not in the kit's SPICE")
        if devices[cell] == 0:
            continue
        key = spice_key(name)
        if key in routed:
            raise FlowError(f"placed cells {routed[key][0]} and {name} have one SPICE name")
        routed[key] = (name, cell)
    diffs = []
    for key, (name, cell) in sorted(routed.items()):
        if key not in simulated:
            diffs.append(f"{name} ({cell}) is placed but not simulated")
        elif simulated[key][1].lower() != cell.lower():
            diffs.append(f"{name} is {cell} placed, {simulated[key][1]} simulated")
    for key, (name, cell) in sorted(simulated.items()):
        if key not in routed:
            diffs.append(f"{name} ({cell}) is simulated but not a placed cell with devices")
    return diffs


def figures(run, design, spice_path=None, kit_dir=None):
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
    if spice_path:
        if not kit_dir:
            if not os.environ.get("PDK_ROOT"):
                raise FlowError("PDK_ROOT is not set and no folder of the kit's SPICE is given")
            kit_dir = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        placed = placed_cells(os.path.join(run, "results", PLATFORM, design, "base", "6_final.def"))
        notes = netlist_differences(placed, simulated_cells(spice_path, design),
                                    kit_devices(kit_dir))
        out.append(("netlist_differences", len(notes)))
    return out, notes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="the flow's WORK_HOME")
    ap.add_argument("--spice", help="the SPICE netlist of DESIGN that the benches simulate")
    ap.add_argument("--cells", help="folder of the kit's cell SPICE (default: $PDK_ROOT/" + KIT_SPICE + ")")
    ap.add_argument("--design", default="wake_seq")
    args = ap.parse_args(argv)
    try:
        out, notes = figures(args.run, args.design, args.spice, args.cells)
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
