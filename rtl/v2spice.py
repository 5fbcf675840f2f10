#!/usr/bin/env python3
"""Turn a flat gate-level Verilog netlist of sg13g2_stdcell cells (here the OpenROAD flow's routed
netlist) into a SPICE subcircuit of the kit's own cell subcircuits.

    python3 rtl/v2spice.py build/rtl/flow/results/ihp-sg13g2/wake_seq/base/6_final.v \
        --ports-like build/rtl/flow/results/ihp-sg13g2/wake_seq/base/1_2_yosys.v \
        -o build/rtl/wake_seq.spice

- The subcircuit takes the module's ports in their Verilog order, or in the order of the module
  in --ports-like (the routed netlist sorts its ports; the synthesised one keeps the RTL's), then
  the supplies vddd and vss.
- Each instance becomes one X line whose nodes follow the port order of the kit's .subckt line
  (read at run time from the kit's SPICE files: Liberty pin order, then VDD VSS); the kit's VDD
  and VSS go to vddd and vss.
- A cell whose kit subcircuit holds no device (sg13g2_fill_1 and the other fill cells) is left
  out; every cell with devices is kept, decaps too.
- assign statements short nets by giving them one name (no element is added); constants are
  driven by one sg13g2_tiehi / sg13g2_tielo cell each.
- An output that an instance leaves out (the clock tree's dummy loads) gets a node of its own;
  the outputs are read from the kit's Verilog models.
- Anything it cannot map (an unknown cell, an input missing from an instance or unknown to the
  cell, two ports shorted, a line it cannot parse, ports other than those of --ports-like) stops
  it with a message and exit status 1, and no output file is written.
"""
import argparse
import glob
import os
import re
import sys

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
TIE = {"1": "sg13g2_tiehi", "0": "sg13g2_tielo"}


class NetlistError(Exception):
    pass


# ---- the kit's subcircuits ----

class KitCell:
    def __init__(self, ports, devices):
        self.ports = ports        # Liberty pin order, then VDD VSS
        self.devices = devices    # element lines in the subcircuit's body


def read_kit_cells(spice_dir):
    """Map cell name -> KitCell, from every subcircuit in spice_dir/*.spi*."""
    files = sorted(glob.glob(os.path.join(spice_dir, "*.spi*")))
    if not files:
        raise NetlistError(f"no SPICE file (*.spi*) of the standard cells in {spice_dir}")
    cells = {}
    for path in files:
        with open(path) as f:
            lines = f.read().splitlines()
        for i, line in enumerate(lines):
            if not line.lower().startswith(".subckt"):
                continue
            words = line.split()
            for cont in lines[i + 1:]:
                if not cont.startswith("+"):
                    break
                words += cont[1:].split()
            if len(words) < 2:
                raise NetlistError(f"{path}:{i + 1}: a .subckt line with no name")
            ports = [w for w in words[2:] if "=" not in w]
            devices = 0
            for body in lines[i + 1:]:
                word = body.strip().lower()
                if word.startswith(".ends"):
                    break
                if word[:1].isalpha():
                    devices += 1
            else:
                raise NetlistError(f"{path}:{i + 1}: subcircuit {words[1]} has no .ends")
            cells.setdefault(words[1], KitCell(ports, devices))
    return cells


def read_kit_outputs(path):
    """Map cell name -> set of its output pins, from the kit's Verilog models."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read the cell models {path}: {e.strerror}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    outputs = {}
    for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
        pins = set()
        for decl in re.finditer(r"\boutput\b([^;]*);", m.group(2)):
            names = re.sub(r"\b(reg|wire)\b|\[.*?\]", " ", decl.group(1))
            pins.update(re.findall(r"[A-Za-z_]\w*", names))
        outputs[m.group(1)] = pins
    if not outputs:
        raise NetlistError(f"{path} holds no module")
    return outputs


# ---- the Verilog ----

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:,;.={}])
""", re.VERBOSE)


def tokenize(text, name):
    """Tokens as (kind, text, line); comments and (* attributes *) dropped."""
    text = re.sub(r"\(\*.*?\*\)|/\*.*?\*/", lambda m: "\n" * m.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens, pos, line = [], 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"{name}:{line}: cannot parse near {text[pos:pos + 20]!r}")
        if m.lastgroup != "space":
            value = m.group()[1:] if m.lastgroup == "escaped" else m.group()
            kind = "ident" if m.lastgroup == "escaped" else m.lastgroup
            tokens.append((kind, value, line))
        line += m.group().count("\n")
        pos = m.end()
    return tokens


def const_bits(text, where):
    """Bits of a sized constant, msb first, as '0' or '1'."""
    m = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)", text)
    width = int(m.group(1)) if m.group(1) else 32
    digits = m.group(3).replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"{where}: undefined constant {text} (x or z) cannot be tied")
    value = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[m.group(2).lower()])
    return [("const", b) for b in format(value % (1 << width), f"0{width}b")]


class Parser:
    def __init__(self, text, name):
        self.tokens = tokenize(text, name)
        self.name = name
        self.i = 0

    def where(self):
        line = self.tokens[min(self.i, len(self.tokens) - 1)][2] if self.tokens else 1
        return f"{self.name}:{line}"

    def peek(self):
        return self.tokens[self.i][1] if self.i < len(self.tokens) else None

    def take(self, kind=None, value=None):
        if self.i >= len(self.tokens):
            raise NetlistError(f"{self.where()}: unexpected end of file")
        k, v, _ = self.tokens[self.i]
        if (kind and k != kind) or (value and v != value):
            raise NetlistError(f"{self.where()}: expected {value or kind}, found {v!r}")
        self.i += 1
        return v

    def parse(self):
        self.take("ident", "module")
        mod = {"name": self.take("ident"), "ports": [], "dirs": {}, "width": {},
               "cells": [], "assigns": []}
        if self.peek() == "(":
            self.take()
            while self.peek() != ")":
                mod["ports"].append(self.take("ident"))
                if self.peek() == ",":
                    self.take()
            self.take()
        self.take("punct", ";")
        while self.peek() != "endmodule":
            start = self.where()
            word = self.take("ident")
            if word in ("input", "output", "inout", "wire"):
                self.declare(mod, word)
            elif word == "assign":
                lhs = self.expr(mod)
                self.take("punct", "=")
                mod["assigns"].append((lhs, self.expr(mod), start))
            elif word == "module":
                raise NetlistError(f"{start}: a second module: flatten the design first")
            else:
                self.instance(mod, word, start)
            self.take("punct", ";")
        self.take()
        if self.i != len(self.tokens):
            raise NetlistError(f"{self.where()}: text after endmodule (one flat module expected)")
        for p in mod["ports"]:
            if p not in mod["dirs"]:
                raise NetlistError(f"{self.name}: port {p} has no direction")
        return mod

    def declare(self, mod, word):
        rng = None
        if self.peek() == "[":
            self.take()
            msb = int(self.take("number"))
            self.take("punct", ":")
            lsb = int(self.take("number"))
            self.take("punct", "]")
            rng = (msb, lsb)
        while True:
            name = self.take("ident")
            if name in mod["width"] and mod["width"][name] != rng:
                raise NetlistError(f"{self.where()}: {name} declared twice with other widths")
            mod["width"][name] = rng
            if word != "wire":
                mod["dirs"][name] = word
            if self.peek() != ",":
                break
            self.take()

    def expr(self, mod):
        """A list of bits, msb first: ('net', name, index or None) or ('const', '0'/'1')."""
        where = self.where()
        if self.peek() == "{":
            self.take()
            bits = self.expr(mod)
            while self.peek() == ",":
                self.take()
                bits += self.expr(mod)
            self.take("punct", "}")
            return bits
        kind = self.tokens[self.i][0] if self.i < len(self.tokens) else None
        if kind == "const":
            return const_bits(self.take(), where)
        name = self.take("ident")
        if name not in mod["width"]:
            raise NetlistError(f"{where}: net {name} is not declared")
        rng = mod["width"][name]
        if self.peek() != "[":
            return whole(mod, name)
        self.take()
        hi = int(self.take("number"))
        lo = hi
        if self.peek() == ":":
            self.take()
            lo = int(self.take("number"))
        self.take("punct", "]")
        if rng is None or not all(min(rng) <= k <= max(rng) for k in (hi, lo)):
            raise NetlistError(f"{where}: {name}[{hi}] is outside its declaration")
        return [("net", name, k) for k in steps(hi, lo)]

    def instance(self, mod, cell, start):
        inst = self.take("ident")
        self.take("punct", "(")
        pins = {}
        while self.peek() != ")":
            self.take("punct", ".")
            pin = self.take("ident")
            self.take("punct", "(")
            bits = [] if self.peek() == ")" else self.expr(mod)
            self.take("punct", ")")
            if pin in pins:
                raise NetlistError(f"{start}: {inst} connects {pin} twice")
            if len(bits) > 1:
                raise NetlistError(f"{start}: {inst}.{pin} is {len(bits)} bits wide, a cell pin one")
            pins[pin] = bits[0] if bits else None
            if self.peek() == ",":
                self.take()
            elif self.peek() != ")":
                raise NetlistError(f"{self.where()}: expected , or ) in the pins of {inst}")
        self.take()
        mod["cells"].append((cell, inst, pins, start))


def steps(a, b):
    return range(a, b - 1, -1) if a >= b else range(a, b + 1)


def whole(mod, name):
    """Bits of a declared net, msb first."""
    rng = mod["width"][name]
    return [("net", name, None)] if rng is None else [("net", name, k) for k in steps(*rng)]


# ---- nets, names and the SPICE text ----

def spice_name(bit):
    name = bit[1] if bit[2] is None else f"{bit[1]}_{bit[2]}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def module_ports(text, name):
    """The ports of the module in a gate-level netlist, in their order."""
    return Parser(text, name).parse()["ports"]


def convert(text, name, kit, vdd="vddd", vss="vss", ports=None, outputs=None):
    mod = Parser(text, name).parse()
    if ports is not None:
        if sorted(ports) != sorted(mod["ports"]):
            raise NetlistError(f"{name}: ports {' '.join(mod['ports'])} are not "
                               f"{' '.join(ports)}, the order asked for")
        mod["ports"] = list(ports)
    parent = {}

    def find(b):
        while parent.setdefault(b, b) != b:
            parent[b] = parent[parent[b]]
            b = parent[b]
        return b

    for lhs, rhs, where in mod["assigns"]:
        if len(lhs) != len(rhs):
            raise NetlistError(f"{where}: assign of {len(rhs)} bits to {len(lhs)}")
        for a, b in zip(lhs, rhs):
            parent[find(a)] = find(b)

    port_bits = [b for p in mod["ports"] for b in whole(mod, p)]
    classes = {}
    for b in list(parent) + port_bits + [b for c in mod["cells"] for b in c[2].values() if b]:
        classes.setdefault(find(b), set()).add(b)

    # One SPICE node a class of shorted bits: the port's name if a port is in it, else a signal's.
    node, used = {}, {vdd.lower(), vss.lower()}
    ties = {}
    for members in sorted(classes.values(), key=lambda m: sorted(map(str, m))):
        ports = sorted(spice_name(b) for b in members if b in port_bits)
        consts = {b[1] for b in members if b[0] == "const"}
        if len(ports) > 1:
            raise NetlistError(f"{name}: ports {' and '.join(ports)} are one net: "
                               "a buffer must stand between them")
        if len(consts) > 1:
            raise NetlistError(f"{name}: a net tied to both 0 and 1")
        if ports and consts and any(mod["dirs"][b[1]] == "input" for b in members if b in port_bits):
            raise NetlistError(f"{name}: input port {ports[0]} is tied to a constant")
        if ports:
            label = ports[0]
        elif consts:
            label = "tie_" + {"1": "hi", "0": "lo"}[next(iter(consts))]
        else:
            signals = sorted((spice_name(b) for b in members), key=lambda s: (s.startswith("_"), len(s), s))
            label = signals[0]
        if label.lower() in used:
            if ports:
                raise NetlistError(f"{name}: port {label} clashes with a supply or another net")
            k = 2
            while f"{label}_n{k}".lower() in used:
                k += 1
            label = f"{label}_n{k}"
        used.add(label.lower())
        for b in members:
            node[b] = label
        if consts:
            ties[next(iter(consts))] = label

    out = [f".subckt {mod['name']} {' '.join(node[b] for b in port_bits)} {vdd} {vss}"]
    for value, label in sorted(ties.items()):
        cell = TIE[value]
        if cell not in kit:
            raise NetlistError(f"{name}: the kit has no {cell} to tie a constant {value}")
        out.append(f"Xv2s_{cell[7:]} " + " ".join(
            {"VDD": vdd, "VSS": vss}.get(p, label) for p in kit[cell].ports) + f" {cell}")
    for cell, inst, pins, where in mod["cells"]:
        if cell not in kit:
            raise NetlistError(f"{where}: cell {cell} (instance {inst}) is not in the kit's SPICE")
        unknown = sorted(set(pins) - set(kit[cell].ports))
        if unknown:
            raise NetlistError(f"{where}: {cell} has no port {', '.join(unknown)} (instance {inst})")
        if not kit[cell].devices:
            continue
        nodes = []
        for p in kit[cell].ports:
            if p == "VDD":
                nodes.append(vdd)
            elif p == "VSS":
                nodes.append(vss)
            elif p not in pins and p not in (outputs or {}).get(cell, ()):
                raise NetlistError(f"{where}: instance {inst} ({cell}) leaves port {p} out")
            elif pins.get(p) is None:
                nodes.append(f"nc_{spice_name(('net', inst, None))}_{p}")   # .P() or an output left out
            else:
                nodes.append(node[pins[p]])
        out.append(f"X{spice_name(('net', inst, None))} {' '.join(nodes)} {cell}")
    out.append(f".ends {mod['name']}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("verilog", help="flat gate-level Verilog (Yosys write_verilog; attributes are skipped)")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--ports-like", help="a netlist of the same module whose port order to keep")
    ap.add_argument("--models", help="the kit's Verilog cell models, whose outputs may be left out "
                    "(default: $PDK_ROOT/" + KIT_MODELS + ")")
    ap.add_argument("--cells", help="folder of the kit's cell SPICE (default: $PDK_ROOT/" + KIT_SPICE + ")")
    args = ap.parse_args(argv)
    def in_kit(given, path, flag):
        if given:
            return given
        if not os.environ.get("PDK_ROOT"):
            raise NetlistError(f"PDK_ROOT is not set and {flag} is not given")
        return os.path.join(os.environ["PDK_ROOT"], path)

    try:
        kit = read_kit_cells(in_kit(args.cells, KIT_SPICE, "--cells"))
        outputs = read_kit_outputs(in_kit(args.models, KIT_MODELS, "--models"))
        try:
            with open(args.verilog) as f:
                text = f.read()
        except OSError as e:
            raise NetlistError(f"cannot read {args.verilog}: {e.strerror}")
        ports = None
        if args.ports_like:
            try:
                with open(args.ports_like) as f:
                    ports = module_ports(f.read(), args.ports_like)
            except OSError as e:
                raise NetlistError(f"cannot read {args.ports_like}: {e.strerror}")
        lines = convert(text, args.verilog, kit, ports=ports, outputs=outputs)
    except NetlistError as e:
        print(f"v2spice: error: {e}", file=sys.stderr)
        return 1
    head = (f"* Generated by rtl/v2spice.py from {args.verilog}, ports in the order of the kit's "
            "sg13g2_stdcell subcircuits; do not edit")
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as f:
        f.write("\n".join([head] + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
