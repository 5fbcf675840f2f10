import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "meas"))
from wavedata import column, crossings, read_wrdata, sample  # noqa: E402


def main(run_dir, run):
    w = read_wrdata(os.path.join(run_dir, "top.dat"))
    t = column(w, "time")
    us = [x * 1e6 for x in t]
    g = {n: column(w, n) for n in ("clk", "pd", "ready", "dfb", "inp", "inn", "outp", "outn", "vrefp", "vrefn")}
    y = [a - b for a, b in zip(g["outp"], g["outn"])]
    vin = [a - b for a, b in zip(g["inp"], g["inn"])]
    cm = [(a + b) / 2 for a, b in zip(g["outp"], g["outn"])]
    # the ideal integrator, as meas/figures.py computes it, from READY's first phase on
    rise, fall = crossings(t, g["clk"], 0.6, True), crossings(t, g["clk"], 0.6, False)
    pdr = crossings(t, g["pd"], 0.6, True)
    ideal_t, ideal_y = [], []
    for r in crossings(t, g["ready"], 0.6, True):
        start = max(e for e in rise if e <= r)
        stop = min([p for p in pdr if p > r], default=t[-1])
        yi = 0.0
        for e in [e for e in rise if start <= e <= stop]:
            f = max(x for x in fall if x < e)
            m = 0.5 * (f + e)
            vdac = (sample(t, g["vrefp"], m) - sample(t, g["vrefn"], m)) * (1 if sample(t, g["dfb"], m) > 0.6 else -1)
            yi += 0.5 * (sample(t, vin, f) - vdac)
            ideal_t.append(e * 1e6)
            ideal_y.append(yi)
    fig, ax = plt.subplots(3, 1, figsize=(8, 6), sharex=True, gridspec_kw={"height_ratios": [1.2, 2, 1]})
    for k, (n, off) in enumerate((("clk", 0), ("dfb", 1.5), ("ready", 3), ("pd", 4.5))):
        ax[0].plot(us, [v + off for v in g[n]], lw=0.6)
        ax[0].text(-0.35, off + 0.3, n.upper(), fontsize=7)
    ax[0].set_yticks([])
    ax[1].plot(us, vin, lw=0.8, label="INP - INN")
    ax[1].plot(us, y, lw=0.8, label="OUTP - OUTN")
    ax[1].plot(ideal_t, ideal_y, "k.", ms=4, label="ideal integrator at the end of p2")
    ax[1].set_ylabel("V")
    ax[1].legend(fontsize=7, loc="lower right")
    ax[2].plot(us, [1e3 * (c - 0.6) for c in cm], lw=0.8)
    ax[2].set_ylim(-40, 40)
    ax[2].set_ylabel("CM - 0.6 V (mV)")
    ax[2].set_xlabel("time (us)")
    fig.suptitle(f"Whole integrator, two bursts at tt (bench top_tt, {run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "top_tt.png"), dpi=80)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", help="a top_tt run folder holding top.dat")
    parser.add_argument("--run", required=True, help="the run that made it, for the title")
    a = parser.parse_args()
    main(a.run_dir, a.run)
