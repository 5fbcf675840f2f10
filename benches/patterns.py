"""Writes the stimulus of the whole-circuit benches: benches/stim/NAME.inc.

    python3 benches/patterns.py            (re)writes every file; `make patterns` runs it

Each file holds the bench's time-dependent sources: CLK, PD and DFB from 50 ohm with 1 ns edges,
INP/INN through 200 ohm (architecture, section Benches), and the phases of the next stage's
sampling switch (the overload bench takes DFB from the deck's quantiser: its file holds ovl,
high for the cycles whose DFB is held low, in place of DFB), and the step pacer (below). Logic
levels are {vddd}. A cycle is
one CLK period of 250 ns: CLK high is p1 (sampling), CLK low is p2 (integrate). The clock is
stopped low while PD is high.

Wake-up (architecture, rtl/wake_seq.sv): rst falls on the CLK rising edge RST_EDGE (counted from
0 after PD falls), READY rises on the next one; the first integrate phase is cycle RST_EDGE.
The patterns keep the ideal output y[n] = y[n-1] + 0.5 (Vin - Vdac) within +-0.3 V by choosing
each DFB so that |y| stays least (the benches' measurement computes the ideal from the pins).

Step pacer: ngspice sizes each time step on the stretch before it, so the first step into a
latch's switching (the sequencer's flops in the CLK ramp, the clock generator's enable latches and
delayed phases, scnet's DFB latch, up to 15 ns after an edge) could be 0.2-2 ns long. Newton then
ran the latch node out by volts (the kit's PSP model, compiled through OSDI, has no iteration
limiting), sometimes to overflow, and every shorter retry started from that NaN: "timestep too
small", naming the first node of the matrix, clk. Two 1 pF capacitors driven by quadrature sines
of PACE_PERIOD, switched on for PACE_WINDOW after every logic edge and over the supply ramp, hold
the step there to about PACE_PERIOD / 25 through their truncation error; elsewhere the deck's
own step limit holds. They touch no node of the circuit.
"""
import math
import os
import sys

T = 250e-9              # 4 MHz
EDGE = 1e-9             # logic edges
VIN_EDGE = 20e-9        # input edges
FIRST = 100e-9          # first CLK rising edge after PD falls
RST_EDGE = 3            # rst falls on this rising edge after PD falls (from 0), READY on the next
VCM_IN = 0.6            # input common mode (0.6 V +- 0.15 V a side)
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import loop2  # noqa: E402  the ideal second-order loop: DFB as a real modulator sets it

VD_WORK = 0.22          # V: working DAC level VREFP - VREFN (0.71 / 0.49 V), model/loop2.py
PACE_PERIOD = 3.5e-9    # step pacer: steps of about 0.14 ns
PACE_WINDOW = 16e-9     # after each logic edge: the clock generator's phases settle within 15 ns
RAMP = 100e-9           # the decks' supply ramp from 0 V
SHORT_RAMP = 20e-9      # the supply ramp of the cm, wakeup and startup decks
CM_RST_EDGE = 1         # the cm bench's rst (from the bench) falls on this rising edge


class Wave:
    """A piecewise-linear source: levels held, moved with ramps of edge."""

    def __init__(self, v0, edge=EDGE):
        self.pts = [(0.0, v0)]
        self.edge = edge

    def set(self, t, v):
        t0, v0 = self.pts[-1]
        if v == v0:
            return
        if t < t0:
            raise ValueError(f"time goes back: {t} < {t0}")
        self.pts += [(t, v0), (t + self.edge, v)]

    def edges(self):
        """Start times of the wave's ramps."""
        return [t for (t, v), (_, w) in zip(self.pts, self.pts[1:]) if v != w]

    def pwl(self):
        def fmt(v):
            return v if isinstance(v, str) else f"{v:.6g}"
        body = " ".join(f"{t*1e9:.4f}n {fmt(v)}" for t, v in self.pts)
        return f"PWL({body})"


HI, LO = "{vddd}", 0


def plan_dfb(vins, y0=0.0):
    """DFB per cycle that keeps the ideal output least: returns (dfb list, y list)."""
    y, dfbs, ys = y0, [], []
    for vin in vins:
        up, dn = y + 0.5 * (vin - 0.6), y + 0.5 * (vin + 0.6)
        d = 1 if abs(up) <= abs(dn) else 0
        y = up if d else dn
        dfbs.append(d)
        ys.append(y)
    return dfbs, ys


def pacer(waves, ramp=RAMP):
    """The step pacer's lines: its gate (a PWL, 1 over the supply ramp and for PACE_WINDOW after
    every edge of the waves, windows merged) and the two paced capacitors."""
    spans = [(0.0, ramp + 10e-9)] + [(t, t + PACE_WINDOW) for w in waves for t in w.edges()]
    merged = []
    for a, b in sorted(spans):
        if merged and a <= merged[-1][1] + 2 * EDGE:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    gate = Wave(1)
    for k, (a, b) in enumerate(merged):
        if k:
            gate.set(a, 1)
        gate.set(b, 0)
    w = 2 * math.pi / PACE_PERIOD
    return [f"Vpace pace 0 {gate.pwl()}",
            f"Bpcs  pace_s 0 V=0.05*v(pace)*sin({w:.9g}*time)",
            f"Bpcc  pace_c 0 V=0.05*v(pace)*cos({w:.9g}*time)",
            "Cpcs  pace_s 0 1p", "Cpcc  pace_c 0 1p"]


def driver(tag, node, wave):
    """A logic input from the bench: 50 ohm with the wave's edges into 0.2 pF of line (without
    the line, a node of a few fF behind 50 ohm stalls ngspice at CLK edges: doc/failures.md)."""
    return [f"V{tag:<4} {tag}_s 0 {wave.pwl()}", f"R{tag:<4} {tag}_s {node} 50", f"C{tag:<4} {node} 0 0.2p"]


class Stim:
    """The sources of one bench, built burst by burst."""

    def __init__(self, rst=False, quantiser=False, rst_edge=RST_EDGE, ramp=RAMP):
        self.clk, self.pd, self.dfb = Wave(LO), Wave(HI), Wave(LO)
        self.rst_edge, self.ramp = rst_edge, ramp
        self.rst = Wave(HI) if rst else None   # benches without the sequencer drive rst
        # with the deck's quantiser, DFB comes from it; ovl high holds DFB low for a cycle
        self.ovl = Wave(LO) if quantiser else None
        # The input moves as a band-limited source does. A 1 ns step of 0.6 V differential couples
        # through the plates' wiring (inp to spp, ~8 fF) into the integrate phase that is settling.
        self.vin = Wave(0.0, VIN_EDGE)
        self.ns2, self.ns1 = Wave(LO), Wave(LO)      # next stage: samples in p2, dumps in p1

    def burst(self, t_pd, cycles, stretch=(), p2_long=1e-6):
        """PD falls at t_pd; cycles is a list of (vin, dfb) from rising edge 0 on; a cycle whose
        index is in stretch has a p2 of p2_long. With the deck's quantiser, dfb is None for a cycle whose
        DFB the quantiser sets, 0 for one it is held low. Returns the time of the last rising
        edge + p1."""
        self.pd.set(t_pd, LO)
        t = t_pd + FIRST
        for k, (vin, dfb) in enumerate(cycles):
            p2 = p2_long if k in stretch else T / 2
            self.clk.set(t, HI)
            if self.rst and k == self.rst_edge:
                self.rst.set(t + 0.3e-9, LO)         # as the sequencer's flop does
            # the next stage's phases come from a clock generator like this one: its switches
            # open ~2 ns after the CLK edge and close 3 ns later
            self.ns2.set(t + 2e-9, LO)
            self.ns1.set(t + 5e-9, HI)
            # DFB as a quantiser sets it: just after the CLK edge that ends the previous p2,
            # while p2 and p2d are still high (scnet latches it in p1)
            if self.ovl:
                # the quantiser's hold for this cycle stands from mid-p2 before the edge that
                # sets DFB (as the input does)
                if dfb not in (None, 0):
                    raise ValueError("the quantiser's hold forces DFB low only")
                self.ovl.set(t - 65e-9, LO if dfb is None else HI)
            else:
                self.dfb.set(t + 0.3e-9, HI if dfb else LO)
            self.clk.set(t + T / 2, LO)
            self.ns1.set(t + T / 2 + 2e-9, LO)
            self.ns2.set(t + T / 2 + 5e-9, HI)
            self.vin.set(t + T / 2 + 60e-9, vin)     # next cycle's input, set in mid-p2
            t += T / 2 + p2
        self.clk.set(t, HI)
        self.ns2.set(t + 2e-9, LO)
        self.pd.set(t + 60e-9, HI)                   # PD rises in p1; the clock then stops low
        if self.rst:
            self.rst.set(t + 61e-9, HI)
        self.clk.set(t + T / 2, LO)
        return t + T / 2

    def text(self, title):
        # the input of cycle k must stand when its p1 ends: shift each vin one cycle earlier
        lines = [f"* {title}", "* Generated by benches/patterns.py; do not edit.",
                 "* logic drivers: 50 ohm with 1 ns edges into 0.2 pF of line"]
        logic = [("clk", self.clk), ("pd", self.pd), ("ovl", self.ovl) if self.ovl else ("dfb", self.dfb)]
        logic += [("rst", self.rst)] if self.rst else []
        for tag, wave in logic:
            lines += driver(tag, tag, wave)
        lines += pacer([wave for _, wave in logic], self.ramp)
        lines += [f"Vvin  vin_s  0 {self.vin.pwl()}",
                 f"Binp  inp_s  0 V={VCM_IN}+0.5*v(vin_s)", f"Binn  inn_s  0 V={VCM_IN}-0.5*v(vin_s)",
                 "Rinp  inp_s  inp 200", "Rinn  inn_s  inn 200",
                 f"Vns2  ns2    0 {self.ns2.pwl()}", f"Vns1  ns1    0 {self.ns1.pwl()}",
                 "Bns2b ns2b   0 V={vddd}-v(ns2)", "Bns1b ns1b   0 V={vddd}-v(ns1)"]
        return "\n".join(lines) + "\n"


def shifted(cycles):
    """The input of cycle k is applied in mid-p2 of cycle k-1 (stable through p1 of k)."""
    return [(cycles[k + 1][0] if k + 1 < len(cycles) else 0.0, cycles[k][1]) for k in range(len(cycles))]


def function_cycles(n, phase):
    """RST_EDGE reset cycles, then n cycles of a slow sine (+-0.3 V peak differential) with
    the DFB that keeps the ideal output least."""
    vins = [round(0.3 * math.sin(2 * math.pi * (k + phase) * 2 / 13), 4) for k in range(n)]
    dfbs, ys = plan_dfb(vins)
    assert max(abs(y) for y in ys) <= 0.3 + 1e-9
    return [(0.0, 0)] * RST_EDGE + list(zip(vins, dfbs))


def loop_cycles(n, amp, cycles_per_sample):
    """RST_EDGE reset cycles, then n cycles of a sine of amplitude amp (differential) with the
    DFB bits of the ideal second-order loop at the working DAC level VD_WORK."""
    vins = [round(v, 4) for v in loop2.sine(amp, cycles_per_sample, n)]
    x1, y = loop2.loop(vins, VD_WORK)
    assert max(abs(x) for x in x1) <= 0.3 + 1e-9
    return [(0.0, 0)] * RST_EDGE + [(v, 1 if b > 0 else 0) for v, b in zip(vins, y)]


OVL_PRE, OVL_HELD, OVL_POST = 3, 8, 9     # cycles of the overload bench (after the reset cycles)


def overload_cycles():
    """RST_EDGE reset cycles; OVL_PRE cycles at Vin = 0 under the deck's quantiser (DFB from the
    sign of the output: steps of -+0.3 V); OVL_HELD cycles at Vin = +0.3 V with DFB held low, each
    adding +0.45 V (ideal 3.6 V in all, far past the rails); OVL_POST cycles at Vin = 0 under the
    quantiser, which brings the output back and steps it by -+0.3 V again."""
    return ([(0.0, None)] * (RST_EDGE + OVL_PRE) + [(0.3, 0)] * OVL_HELD + [(0.0, None)] * OVL_POST)


def build(name, bursts, title, t0=200e-9, gap=1e-6, stretch=(), rst=False, quantiser=False,
          p2_long=1e-6, rst_edge=RST_EDGE, ramp=RAMP):
    s = Stim(rst, quantiser, rst_edge, ramp)
    t = t0
    for cycles in bursts:
        # the input of each cycle is set in the p2 before it; the first one at PD falling
        s.vin.set(max(t - 50e-9, EDGE), cycles[0][0])
        t = s.burst(t, shifted(cycles), stretch, p2_long) + gap
    with open(os.path.join(HERE, "stim", f"{name}.inc"), "w") as f:
        f.write(s.text(title))
        f.write(f"* PD rises last at {s.pd.pts[-1][0]*1e9:.0f} ns; record ends: {t*1e9:.0f} ns\n")
    return t


def main():
    build("top_tt", [function_cycles(12, 0), function_cycles(12, 5)],
          "two bursts: wake-up, 12 integrate phases of a pattern, power-down")
    # top runs at the working references (VREFP/VREFN 0.71/0.49 V, set in the deck) with the
    # bits of the ideal second-order loop and an input of half the DAC level
    build("top", [loop_cycles(12, 0.5 * VD_WORK, 1 / 11)],
          "one burst at the working references: wake-up, 12 integrate phases with the bits of "
          "the ideal second-order loop, power-down")
    # settle: y to -0.3 V, then a stretched (1 us) p2 stepping +0.6 V and one stepping -0.6 V
    st = [(0.0, 0)] * RST_EDGE + [(0.0, 1), (0.6, 0), (-0.6, 1), (0.6, 1), (0.0, 1)]
    build("settle", [st], "0.6 V differential steps up and down in stretched integrate phases",
          stretch=(RST_EDGE + 1, RST_EDGE + 2))
    # step: 20 mV output steps up and back (the deck sets the references equal, so DFB adds
    # nothing) in two integrate phases stretched to 0.6 us
    sm = [(0.0, 0)] * RST_EDGE + [(0.0, 0), (0.04, 0), (-0.04, 0), (0.0, 0)]
    build("step", [sm], "20 mV differential steps up and back in stretched integrate phases",
          stretch=(RST_EDGE + 1, RST_EDGE + 2), p2_long=0.6e-6, gap=0.2e-6)
    # wakeup and active: alternating steps of +-0.15 V from the first integrate phase on
    alt = [(-0.3, 0) if k % 2 == 0 else (0.3, 1) for k in range(RST_EDGE + 20)]
    # wakeup: 13 cycles after the reset cycles, the steady-state steps from the last 8
    build("wakeup", [alt[:RST_EDGE + 13]], "wake-up from a long power-down, alternating input",
          t0=SHORT_RAMP + 80e-9, ramp=SHORT_RAMP)
    build("active", [function_cycles(12, 2)], "one burst for the active current")
    # benches of the blocks without the sequencer (benches/blocks.inc): rst from the bench
    # cm: PD falls as the supplies reach their level and rst after one reset cycle, once the bias
    # has settled and the CMFB phases have refreshed Cr from the rst tie; the last cycle keeps
    # the parity of the old four-edge reset (the output CM alternates with the steps)
    build("cm", [alt[:CM_RST_EDGE + 10]], "common mode: one reset cycle, then 10 cycles of alternating steps",
          t0=SHORT_RAMP, rst=True, rst_edge=CM_RST_EDGE, ramp=SHORT_RAMP)
    build("startup", [alt[:RST_EDGE + 11]], "start-up: PD falls 100 ns after the supplies ramp",
          t0=SHORT_RAMP + 100e-9, ramp=SHORT_RAMP)
    # slew's record also serves the model bench's settling runs (benches/model_settle.sp)
    build("slew", [st], "0.6 V differential steps up and down in stretched integrate phases",
          stretch=(RST_EDGE + 1, RST_EDGE + 2), rst=True)

    build("overload", [overload_cycles()], f"overload: reset, {OVL_PRE} cycles under the quantiser, "
          f"{OVL_HELD} past range with DFB held low, {OVL_POST} under the quantiser again",
          rst=True, quantiser=True)

    build_pd()
    build_ron()


def build_pd(t_pd=100e-9, t_up=2.1e-6, stop=22.2e-6):
    """Power-down entered from 2 us of clocking: PD falls at t_pd, rises at t_up (in a p2); the
    clock then stops low (clk_lo) and, for a second circuit, high (clk_hi). stop is where the
    deck's record ends (written in the file's last line)."""
    lo, hi, pd = Wave(LO), Wave(LO), Wave(HI)
    pd.set(t_pd, LO)
    t = t_pd + FIRST
    while t < t_up:
        for w in (lo, hi):
            w.set(t, HI)
            w.set(t + T / 2, LO)
        t += T
    pd.set(t_up, HI)
    lo_stop = t
    hi.set(t, HI)                 # the second clock stops high at its next rising edge
    lines = ["* power-down from 2 us of clocking; clock stopped low (clk_lo) and high (clk_hi)",
             "* Generated by benches/patterns.py; do not edit.",
             "* logic drivers: 50 ohm with 1 ns edges into 0.2 pF of line"]
    lines += driver("clkl", "clk_lo", lo) + driver("clkh", "clk_hi", hi) + driver("pd", "pd", pd)
    lines += pacer([lo, hi, pd])
    with open(os.path.join(HERE, "stim", "pd.inc"), "w") as f:
        f.write("\n".join(lines) + "\n")
        f.write(f"* PD rises at {t_up*1e9:.0f} ns; clocks stop at {lo_stop*1e9:.0f} ns; record ends: {stop*1e9:.0f} ns\n")


# ---- The switch bench (benches/ron.sp): scnet through its ports, one port stepped at a time ----
RON_TW = 60e-9          # window: levels set at its start, the step at RON_TS, measured to its end
RON_TS = 35e-9
RON_DV = 5e-3           # the step
RON_T0 = 40e-9          # first window
ANALOG = ("inp", "inn", "vinp", "vinn", "outp", "outn", "vcmi", "vcmo", "vrefp", "vrefn")
PHASES = ("p1", "p1d", "p2", "p2d")


RON_MEASURED = {"tout_p": ("tout_p",), "tout_n": ("tout_n",), "tin_n": ("tin_n",),
                "tin_p": ("tin_p",), "in_p": ("in_p", "cm_p"), "in_n": ("in_n", "cm_n"),
                "cm_p": ("in_p", "cm_p"), "cm_n": ("in_n", "cm_n"), "lx_p": ("lx_p",),
                "lx_n": ("lx_n",), "rp_p": ("rp_p",), "rn_n": ("rn_n",), "rn_p": ("rn_p",),
                "rp_n": ("rp_n",), "sum_p": ("rp_p", "rn_p"), "sum_n": ("rn_n", "rp_n"),
                "cap_p": ("cap_p",), "cap_n": ("cap_n",), "cin_p": ("cin_p",),
                "cin_n": ("cin_n",), "cout_p": ("cout_p",), "cout_n": ("cout_n",)}


def ron_plan():
    """The windows of the switch bench: (role, stepped port, levels, phases) in time order; role
    None for a settling window. Phases: 'rst', 'p1' (p1 and p1d closed) or 'p2' (p2 and p2d);
    DFB is latched while p1 (or rst) is high."""
    base = dict(inp=0.6, inn=0.6, vinp=0.75, vinn=0.75, outp=0.6, outn=0.6, vcmi=0.75,
                vcmo=0.6, vrefp=0.9, vrefn=0.3)
    w = []

    def add(role, port, phase, dfb, **lv):
        w.append((role, port, dict(base, **lv), phase, dfb))

    # reset: output ties (outputs at VCMO), summing-node ties (summing nodes at VCMI); VCMI's
    # moves settle Cx's plate through the 0.5 um tie for four windows
    for v in (0.50, 0.55, 0.60, 0.65, 0.70):
        for side in "pn":
            add("tout_" + side, "out" + side, "rst", 1, outp=v, outn=v, vcmo=v)
    for v in (0.70, 0.75, 0.80):
        for _ in range(3):
            add(None, None, "rst", 1, vinp=v, vinn=v, vcmi=v)
        add("tin_n", "vinn", "rst", 1, vinp=v, vinn=v, vcmi=v)
        add("tin_p", "vinp", "rst", 1, vinp=v, vinn=v, vcmi=v)
    # sampling with DFB = 1: inputs 0.45-0.75 V (top plates at VCMI 0.70 V), VCMI 0.70-0.80 V,
    # and the Cx plates stepped from the outputs
    add(None, None, "p1", 1, vcmi=0.70)
    # one side's input moves while the other's stays: VCMI carries both sides' top-plate currents
    for side in "pn":
        for v in (0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75):
            add("in_" + side, "in" + side, "p1", 1, vcmi=0.70, **{"in" + side: v})
    for v in (0.75, 0.80):
        for side in "pn":
            add("cm_" + side, "in" + side, "p1", 1, vcmi=v)
    for v in (0.70, 0.75, 0.80):
        for side in "pn":
            add("lx_" + side, "out" + side, "p1", 1, vcmi=v)
    # the summing nodes' capacitance that the ties charge (Ci and the node's parasitic), with
    # every switch on them open
    add("cin_n", "vinn", "p1", 1)
    add("cin_p", "vinp", "p1", 1)
    # integrate with DFB = 1 latched: p side to VREFP, n side to VREFN; then the summing nodes
    # stepped for Cs, Ci and the summing node's parasitic
    add(None, None, "p2", 1)
    for vp in (0.66, 0.75, 0.85, 0.95):
        add("rp_p", "vrefp", "p2", 1, vrefp=vp)
    for vn in (0.25, 0.35, 0.45, 0.54):
        add("rn_n", "vrefn", "p2", 1, vrefn=vn)
    add("cap_p", "vinn", "p2", 1)
    add("cap_n", "vinp", "p2", 1)
    # the outputs' capacitance that the output ties charge (Ci and the output's parasitic; Cx's
    # plate floats in p2)
    add("cout_p", "outp", "p2", 1)
    add("cout_n", "outn", "p2", 1)
    # DFB = 0 latched in a sampling phase, then the other reference switch a side
    add(None, None, "p1", 0)
    add(None, None, "p2", 0)
    for vn in (0.25, 0.35, 0.45, 0.54):
        add("rn_p", "vrefn", "p2", 0, vrefn=vn)
    for vp in (0.66, 0.75, 0.85, 0.95):
        add("rp_n", "vrefp", "p2", 0, vrefp=vp)
    return w


def build_ron():
    plan = ron_plan()
    waves = {n: Wave(plan[0][2][n]) for n in ANALOG}
    ph = {n: Wave(LO) for n in PHASES}
    rst, dfb = Wave(HI), Wave(HI)
    state = "rst"
    for k, (role, port, lv, phase, d) in enumerate(plan):
        t = RON_T0 + k * RON_TW
        # phase changes as the clock generator makes them: a phase opens before its delayed
        # phase, 3 ns apart, and the next one closes 3 ns later; rst falls with all open
        if phase != state:
            if state == "rst":
                rst.set(t, LO)
            for n in (("p1", "p1d") if state == "p1" else ("p2", "p2d") if state == "p2" else ()):
                ph[n].set(t, LO)
                t += 3e-9
            t += 3e-9
            for n in (("p1", "p1d") if phase == "p1" else ("p2", "p2d")):
                ph[n].set(t, HI)
                t += 3e-9
            state = phase
        dfb.set(RON_T0 + k * RON_TW + 1e-9, HI if d else LO)
        t = RON_T0 + k * RON_TW
        for n in ANALOG:
            waves[n].set(t, lv[n])
        if port:
            waves[port].set(t + RON_TS, lv[port] + RON_DV)
    stop = RON_T0 + len(plan) * RON_TW
    lines = ["* the switch bench's stimulus: scnet's ports, one stepped at a time (benches/ron.sp)",
             "* Generated by benches/patterns.py; do not edit."]
    for n in ANALOG:
        lines.append(f"V{n:<6} {n} 0 {waves[n].pwl()}")
    for n in PHASES:
        lines.append(f"V{n:<6} {n} 0 {ph[n].pwl()}")
        # the complement from the same edges
        inv = Wave(HI)
        for t, v in ph[n].pts[1:]:
            inv.pts.append((t, HI if v == LO else LO))
        lines.append(f"V{n + 'b':<6} {n}b 0 {inv.pwl()}")
    lines.append(f"Vrst    rst 0 {rst.pwl()}")
    lines.append(f"Vdfb    dfb 0 {dfb.pwl()}")
    lines.append(f".csparam t_first={RON_T0 + RON_TS:.4g} t_window={RON_TW:.4g} "
                 f"t_meas={RON_TW - RON_TS - 1e-9:.4g} dv={RON_DV:.4g} t_stop={stop:.4g}")
    # each switch's windows: NAME_n and NAME_k0... (a step of its own port, or of the loop's)
    for m, roles in RON_MEASURED.items():
        ks = [k for k, w in enumerate(plan) if w[0] in roles]
        lines.append(f".csparam {m}_n={len(ks)} " + " ".join(f"{m}_k{i}={k}" for i, k in enumerate(ks)))
    with open(os.path.join(HERE, "stim", "ron.inc"), "w") as f:
        f.write("\n".join(lines) + "\n")
    return plan


if __name__ == "__main__":
    main()
