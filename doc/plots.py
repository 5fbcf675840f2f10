"""The datasheet's plots, from the run folders that signoff writes (outside CI: make plots).

    python3 doc/plots.py SPEC --run LABEL [--pm DIR --pm-run LABEL] [--gain-temp DIR]
                         [--noise DIR] [--sweep-run LABEL] [--out doc]

SPEC is a signoff output's spec folder (build/signoff/integrator/spec after `signoff run` or
`signoff sim`): one folder per bench and run, each with the deck's log and the data it writes.
LABEL names the run that made SPEC, for the titles. --pm is another spec folder for the pm bench
(default SPEC), --gain-temp the spec folder of `signoff sim ... gain --corner ss_hot --at temp=...`
and --noise that of the noise bench at the four corners (both written by make plots), named by
--sweep-run. Whether the core ran extracted is read from each run's cells.spice.

Writes, about 800 x 500 px each:
    settle.png    the 0.6 V differential step at each corner and its error to 0.1 % (settle)
    gain.png      OTA DC gain against differential output at each corner (gain), and the lowest
                  gain over +-0.3 V and the gain at 0 V against temperature, ss at 1.08 V
    loop_gain.png loop gain magnitude and phase in the integrate (p2) and sampling (p1) phases (pm)
    cm.png        output common mode of the 30 mismatch samples and the nominal one, at the end of
                  the integrate phase and of the sampling phase (cm)
    wakeup.png    outputs, common mode, PD and READY from PD falling, both initial states (wakeup)
    noise.png     OTA input-referred noise density at the four corners (noise: an estimate)
Each fails, naming what is missing, when a run folder or a figure it needs is absent or garbled.
"""
import argparse
import glob
import math
import os
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402 (comes with matplotlib)

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
from figures import SETTLE_AT, stretched_phases  # noqa: E402
from wavedata import WaveError, column, crossings, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOUR = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
SIZE = (8.0, 5.0)       # inches at DPI: 800 x 500 px
DPI = 100


class PlotError(Exception):
    """A run folder or a figure that a plot needs is missing or garbled."""


def run_dir(spec, bench, name):
    d = os.path.join(spec, bench, name)
    if not os.path.isdir(d):
        raise PlotError(f"no run folder {d}")
    return d


def core_view(d):
    """'extracted' or 'schematic': how the run simulated the core (signoff's cells.spice says)."""
    path = os.path.join(d, "cells.spice")
    try:
        text = open(path).read()
    except OSError:
        raise PlotError(f"no {path}: cannot tell how the core ran") from None
    # the cells come in the bench's order, so the core need not be the first
    if re.search(r"^\* core, extracted", text, re.M):
        return "extracted"
    if re.search(r"^\.subckt core ", text, re.M):
        return "schematic"
    raise PlotError(f"{path} holds no core")


def views(dirs):
    v = sorted({core_view(d) for d in dirs})
    return "core " + " and ".join(v)


def figures(d, log="run.log"):
    """{name: value} of the `name = number` lines a run printed (the deck's, then its post's)."""
    out = {}
    for f in (log, "post.log"):
        p = os.path.join(d, f)
        if not os.path.exists(p):
            continue
        for m in re.finditer(r"^([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", open(p).read(), re.M):
            out[m.group(1)] = float(m.group(2))
    return out


def figure(d, name):
    f = figures(d)
    if name not in f:
        raise PlotError(f"{d}: the run printed no {name}")
    return f[name]


def read_table(path):
    """A wrdata table of an AC or noise analysis (wr_singlescale, wr_vecnames): {name: [values]}."""
    try:
        with open(path) as f:
            names = f.readline().split()
            rows = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    except (OSError, ValueError) as e:
        raise PlotError(f"{path}: {e}") from None
    if len(rows) < 2 or any(len(r) != len(names) for r in rows):
        raise PlotError(f"{path}: not a table of {len(names)} columns")
    return {n: [r[k] for r in rows] for k, n in enumerate(names)}


def unwrap(deg):
    """Phase in degrees made continuous (ngspice's cph wraps at +-180 beyond the crossing)."""
    out = list(deg[:1])
    for x in deg[1:]:
        x += 360 * round((out[-1] - x) / 360)
        out.append(x)
    return out


def finish(fig, out, caption):
    """Save at SIZE x DPI, then as a 128-colour palette PNG (a third of the bytes, the same look)."""
    fig.suptitle(caption, fontsize=8.5)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    with Image.open(out) as im:
        small = im.convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    small.save(out, optimize=True)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


# ---------------------------------------------------------------------------------------------
def settle_steps(w):
    """The two stretched integrate phases of the settle bench: [(t0, y0, yend, te)], up first
    (found as meas/figures.py's settle finds them)."""
    try:
        t, y, out = stretched_phases(w)
    except WaveError as e:
        raise PlotError(f"settle: {e}") from None
    if len(out) != 2 or out[0][2] - out[0][1] < 0.3 or out[1][2] - out[1][1] > -0.3:
        raise PlotError("the settle run holds no stretched step up followed by one down")
    return t, y, out


def plot_settle(spec, run, out):
    fig, ax = plt.subplots(1, 2, figsize=SIZE)
    dirs = []
    for c in CORNERS:
        d = run_dir(spec, "settle", c)
        dirs.append(d)
        t, y, steps = settle_steps(read_wrdata(os.path.join(d, "settle.dat")))
        for k, (t0, y0, yend, te) in enumerate(steps):
            step = yend - y0
            sel = [i for i, ti in enumerate(t) if t0 - 15e-9 <= ti <= t0 + 150e-9]
            ls = "-" if k == 0 else "--"
            if k == 0:
                ax[0].plot([(t[i] - t0) * 1e9 for i in sel], [y[i] for i in sel], ls, color=COLOUR[c],
                           lw=1.0, label=f"{c}: {figure(d, 't_settle_ns'):.0f} ns to 0.1 %")
            err = [max(abs(y[i] - yend) / abs(step) * 100, 1e-5) for i in sel if t[i] >= t0]
            ax[1].semilogy([(t[i] - t0) * 1e9 for i in sel if t[i] >= t0], err, ls, color=COLOUR[c], lw=0.9,
                           label=f"{c} {'up' if k == 0 else 'down'}")
    ax[0].axhline(0.3, color="0.6", lw=0.5)
    ax[0].axhline(-0.3, color="0.6", lw=0.5)
    ax[0].set_xlabel("time from p2d rising (ns)")
    ax[0].set_ylabel("OUTP - OUTN (V)")
    ax[0].set_title("step -0.3 to +0.3 V (the step down mirrors it)", fontsize=9)
    ax[0].legend(fontsize=7, loc="lower right")
    ax[1].axhline(0.1, color="k", lw=0.8, ls=":")
    ax[1].axvline(SETTLE_AT * 1e9, color="k", lw=0.8, ls=":")
    ax[1].text(SETTLE_AT * 1e9 + 2, 0.13, "0.1 % at 100 ns", fontsize=7)
    ax[1].set_ylim(1e-4, 200)
    ax[1].set_xlabel("time from p2d rising (ns)")
    ax[1].set_ylabel("|error| off the settled value (% of the step)")
    ax[1].set_title("error: solid up, dashed down", fontsize=9)
    ax[1].legend(fontsize=6.5, ncol=2, loc="upper right")
    for a in ax:
        a.grid(True, lw=0.3, which="both")
    finish(fig, out, f"Settling of the whole integrator, 0.6 V differential step (bench settle; {views(dirs)}; {run})")


# ---------------------------------------------------------------------------------------------
def gain_points(d):
    """[(vod, gain_db)] from the gain bench's `point:` lines."""
    text = open(os.path.join(d, "run.log")).read()
    pts = [(float(a), float(b)) for a, b in
           re.findall(r"^point: vod (\S+) vcm \S+ gain_db (\S+)", text, re.M)]
    if len(pts) < 5:
        raise PlotError(f"{d}: the gain run printed {len(pts)} points")
    return sorted(pts)


def run_conditions(d):
    """(temperature C, vdd V) from the deck that signoff wrote for the run."""
    text = open(os.path.join(d, "run.sp")).read()
    t = re.search(r"^\.temp\s+(\S+)", text, re.M)
    v = re.search(r"^\.param vdd=(\S+)", text, re.M)
    if not t or not v:
        raise PlotError(f"{d}/run.sp sets no .temp or vdd")
    return float(t.group(1)), float(v.group(1))


def plot_gain(spec, run, temp_spec, sweep_run, out):
    fig, ax = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1.4, 1]})
    dirs = []
    for c in CORNERS:
        d = run_dir(spec, "gain", c)
        dirs.append(d)
        pts = gain_points(d)
        ax[0].plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, lw=1.0, color=COLOUR[c],
                   label=f"{c}: lowest {figure(d, 'min_db'):.1f} dB")
    ax[0].axhline(50, color="k", lw=0.8, ls=":")
    ax[0].set_xlabel("OUTP - OUTN (V)")
    ax[0].set_ylabel("DC gain (dB)")
    ax[0].set_ylim(48, 62)
    ax[0].set_title(f"at each corner\n({run})", fontsize=8)
    ax[0].legend(fontsize=7, loc="lower center")
    tdirs = sorted(glob.glob(os.path.join(temp_spec, "gain", "*")))
    if len(tdirs) < 3:
        raise PlotError(f"{temp_spec}/gain holds {len(tdirs)} runs, not a temperature sweep")
    rows = []
    for d in tdirs:
        temp, vdd = run_conditions(d)
        if abs(vdd - 1.08) > 1e-6:
            raise PlotError(f"{d} ran at {vdd} V, not 1.08 V")
        rows.append((temp, figure(d, "min_db"), figure(d, "db_0")))
    rows.sort()
    ax[1].plot([r[0] for r in rows], [r[1] for r in rows], "o-", color="tab:red", ms=4, label="lowest over +-0.3 V")
    ax[1].plot([r[0] for r in rows], [r[2] for r in rows], "s--", color="tab:red", ms=3, lw=0.8, label="at 0 V")
    ax[1].axhline(50, color="k", lw=0.8, ls=":")
    ax[1].set_xlabel("temperature (C)")
    ax[1].set_ylim(48, 62)
    ax[1].set_title(f"ss, 1.08 V, worst-case passives\n({sweep_run})", fontsize=8)
    ax[1].legend(fontsize=7, loc="lower left")
    for a in ax:
        a.grid(True, lw=0.3)
    finish(fig, out, f"OTA DC gain (bench gain; {views(dirs + tdirs)}; limit 50 dB)")


# ---------------------------------------------------------------------------------------------
def plot_loop_gain(spec, run, out, corner="ff_hot", temp=-20):
    fig, ax = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    dirs = []
    loads = ("1p", "2p", "5p", "20p")
    shade = {"1p": 1.0, "2p": 0.75, "5p": 0.5, "20p": 0.3}
    for load in loads:
        d = run_dir(spec, "pm", f"{corner}_cload_{load}_temp_{temp}")
        dirs.append(d)
        w = read_table(os.path.join(d, "pm_loop.dat"))
        f = [x / 1e6 for x in w["frequency"]]
        col = plt.cm.viridis(1 - shade[load])
        ax[0][0].semilogx(f, w["tadb"], color=col, lw=1.0,
                          label=f"{load}F: {figure(d, 'pm_p2_deg'):.1f} deg at {figure(d, 'ugf_p2_mhz'):.0f} MHz")
        ax[1][0].semilogx(f, unwrap(w["taph"]), color=col, lw=1.0)
        if load in ("1p", "20p"):
            ax[0][1].semilogx(f, w["tbdb"], color=col, lw=1.0,
                              label=f"{load}F: {figure(d, 'pm_p1_deg'):.1f} deg at {figure(d, 'ugf_p1_mhz'):.0f} MHz")
            ax[1][1].semilogx(f, unwrap(w["tbph"]), color=col, lw=1.0)
    d = run_dir(spec, "pm", f"{corner}_temp_{temp}")
    dirs.append(d)
    w = read_table(os.path.join(d, "pm_loop.dat"))
    f = [x / 1e6 for x in w["frequency"]]
    ax[0][1].semilogx(f, w["tddb"], color="tab:red", lw=1.4,
                      label=f"real load: {figure(d, 'pm_p1_real_deg'):.1f} deg at {figure(d, 'ugf_p1_real_mhz'):.0f} MHz")
    ax[1][1].semilogx(f, unwrap(w["tdph"]), color="tab:red", lw=1.4)
    for k, name in enumerate(("integrate phase p2 (beta 0.6, load a side)", "sampling phase p1")):
        ax[0][k].set_title(name, fontsize=9)
        ax[0][k].axhline(0, color="k", lw=0.6)
        ax[0][k].set_ylim(-30, 70)
        ax[0][k].legend(fontsize=6.5, loc="lower left")
        ax[1][k].set_ylim(-240, 10)
        ax[1][k].axhline(-180, color="k", lw=0.6)
        ax[1][k].axhline(-130, color="k", lw=0.6, ls=":")
        ax[1][k].text(1.5e-3, -127, "50 deg margin", fontsize=6.5)
        ax[1][k].set_xlabel("frequency (MHz)")
        for a in (ax[0][k], ax[1][k]):
            a.set_xlim(1e-3, 2e3)
            a.grid(True, lw=0.3, which="both")
    ax[0][0].set_ylabel("|T| (dB)")
    ax[1][0].set_ylabel("phase of T (deg)")
    finish(fig, out, f"Loop gain at {corner}, {temp} C, the least margin (bench pm; {views(dirs)}; {run})")


# ---------------------------------------------------------------------------------------------
def plot_cm(spec, run, out, limit=25.0):
    fig, ax = plt.subplots(figsize=SIZE)
    dirs = []
    # each corner: the end of the integrate phase left, the end of the sampling phase right
    phases = (("vcm_err_mv", -0.22, "o", "end of integrate phase"), ("vcm_err_p1_mv", 0.22, "^", "end of sampling phase"))
    for x, c in enumerate(CORNERS):
        nominal = run_dir(spec, "cm", c)
        dirs.append(nominal)
        samples = sorted(glob.glob(os.path.join(spec, "cm", f"{c}_sample_*")))
        dirs += samples
        for name, dx, marker, label in phases:
            xp = x + dx
            ax.plot([xp + 0.1], [figure(nominal, name)], "D", color="k", ms=4,
                    label="nominal sample" if x == 0 and dx < 0 else None)
            vals = [figure(d, name) for d in samples]
            if not vals:
                continue
            if len(vals) < 3:
                raise PlotError(f"{c}: {len(vals)} mismatch samples")
            jitter = [xp - 0.08 + 0.12 * ((k * 7) % 30) / 30 for k in range(len(vals))]
            ax.plot(jitter, vals, marker, color=COLOUR[c], ms=3.5, alpha=0.8,
                    label=label if x == 0 else None)
            mu, s = statistics.mean(vals), statistics.stdev(vals)
            ax.errorbar([xp + 0.14], [mu], yerr=[[3 * s], [3 * s]], fmt="_", color=COLOUR[c], capsize=3, lw=1.2)
            ax.text(xp + 0.16, mu + 3 * s, f"{mu + 3 * s:+.1f}", fontsize=6.5, va="bottom")
            ax.text(xp + 0.16, mu - 3 * s, f"{mu - 3 * s:+.1f}", fontsize=6.5, va="top")
        if samples:
            ax.text(x, -23.5, f"{len(samples)} samples", ha="center", fontsize=7)
        else:
            ax.text(x, -21.5, "no mismatch\nrun here", ha="center", fontsize=7)
    for lim in (-limit, limit):
        ax.axhline(lim, color="k", lw=0.8, ls=":")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_xlim(-0.6, len(CORNERS) - 0.3)
    ax.set_ylim(-27, 27)
    ax.set_ylabel("output common mode - 0.6 V (mV)")
    ax.grid(True, lw=0.3, axis="y")
    ax.legend(fontsize=7, loc="upper right")
    finish(fig, out, f"Output common mode under mismatch, at the end of each phase: samples, mean +- 3 sigma, "
                     f"limit +-25 mV\n(bench cm; {views(dirs)}; {run})")


# ---------------------------------------------------------------------------------------------
def plot_wakeup(spec, run, out, corner="tt"):
    d = run_dir(spec, "wakeup", corner)
    w = read_wrdata(os.path.join(d, "wake.dat"))
    t = column(w, "time")
    pd = column(w, "pd")
    pdf = crossings(t, pd, 0.5 * (min(pd) + max(pd)), False)
    if len(pdf) != 1:
        raise PlotError(f"{d}: PD fell {len(pdf)} times")
    us = [(x - pdf[0]) * 1e6 for x in t]
    fig, ax = plt.subplots(3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1.2, 1]})
    for sfx, ls, name in (("_lo", "-", "Cr plates at 0 V"), ("_hi", "--", "Cr plates at VDDA")):
        op, on = column(w, "outp" + sfx), column(w, "outn" + sfx)
        ax[0].plot(us, [a - b for a, b in zip(op, on)], ls, lw=0.8, label=f"OUTP - OUTN, {name}")
        ax[1].plot(us, [1e3 * ((a + b) / 2 - 0.6) for a, b in zip(op, on)], ls, lw=0.8, label=name)
        ax[2].plot(us, [v + (0 if sfx == "_lo" else 0.05) for v in column(w, "ready" + sfx)], ls, lw=0.8,
                   label=f"READY, {name}" + ("" if sfx == "_lo" else " (+50 mV, to show both)"))
    ax[2].plot(us, pd, color="0.4", lw=0.8, label="PD")
    tn = figure(d, "t_ns") / 1e3
    for a in ax:
        a.axvline(tn, color="k", lw=0.6, ls=":")
        a.grid(True, lw=0.3)
    ax[0].text(tn + 0.03, 0.03, f"first settled phase ends: {tn * 1e3:.0f} ns", fontsize=7)
    ax[0].set_ylabel("V")
    ax[0].legend(fontsize=7, loc="lower right")
    ax[1].set_ylabel("CM - 0.6 V (mV)")
    ax[1].set_ylim(-60, 60)
    ax[2].set_ylabel("V")
    ax[2].legend(fontsize=6.5, loc="center right")
    ax[2].set_xlabel("time from PD falling (us)")
    ax[2].set_xlim(-0.2, 3.0)
    finish(fig, out, f"Wake-up at {corner} from a long power-down, two initial states "
                     f"(bench wakeup; {views([d])}; {run})")


# ---------------------------------------------------------------------------------------------
def plot_noise(spec, run, out):
    fig, ax = plt.subplots(figsize=SIZE)
    dirs = []
    for c in CORNERS:
        d = run_dir(spec, "noise", c)
        dirs.append(d)
        w = read_table(os.path.join(d, "noise.dat"))
        ax.loglog(w["frequency"], [v * 1e9 for v in w["inoise_spectrum"]], color=COLOUR[c], lw=1.0,
                  label=f"{c}: OTA {figure(d, 'vn_band_uv'):.1f} uV rms in band; with kT/C and the "
                        f"sampled white noise {figure(d, 'vin_band_uv'):.1f} uV, SNR {figure(d, 'snr_db'):.1f} dB")
    ax.axvspan(0.5, 1e3, color="0.92", zorder=0)
    ax.text(1.2, 12, "signal band 0.5 Hz - 1 kHz", fontsize=7)
    ax.axvline(2e6, color="k", lw=0.6, ls=":")
    ax.text(2.1e6, 12, "fs/2", fontsize=7)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("OTA input-referred noise (nV/rtHz)")
    ax.grid(True, lw=0.3, which="both")
    ax.legend(fontsize=6.5, loc="upper right")
    finish(fig, out, "OTA input-referred noise in the integrate-phase loop: an ESTIMATE from .noise, not a "
                     f"periodic analysis\n(bench noise; {views(dirs)}; {run})")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec")
    ap.add_argument("--run", required=True, help="the run that made SPEC, for the titles")
    ap.add_argument("--pm", help="spec folder of the pm bench (default SPEC)")
    ap.add_argument("--pm-run", help="the run that made --pm (default --run)")
    ap.add_argument("--gain-temp", required=True, help="spec folder of the gain bench's temperature sweep")
    ap.add_argument("--noise", required=True, help="spec folder of the noise bench at the four corners")
    ap.add_argument("--sweep-run", required=True, help="the run that made --gain-temp and --noise")
    ap.add_argument("--out", default=HERE)
    a = ap.parse_args(argv)
    if not os.path.isdir(a.spec):
        sys.exit(f"plots: no folder {a.spec}")
    jobs = [
        ("settle.png", lambda o: plot_settle(a.spec, a.run, o)),
        ("gain.png", lambda o: plot_gain(a.spec, a.run, a.gain_temp, a.sweep_run, o)),
        ("loop_gain.png", lambda o: plot_loop_gain(a.pm or a.spec, a.pm_run or a.run, o)),
        ("cm.png", lambda o: plot_cm(a.spec, a.run, o)),
        ("wakeup.png", lambda o: plot_wakeup(a.spec, a.run, o)),
        ("noise.png", lambda o: plot_noise(a.noise, a.sweep_run, o)),
    ]
    failed = []
    for name, job in jobs:
        try:
            job(os.path.join(a.out, name))
        except (PlotError, WaveError, OSError) as e:
            print(f"plots: {name}: {e}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"plots: not written: {', '.join(failed)}")


if __name__ == "__main__":
    main()
