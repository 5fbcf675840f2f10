"""Datasheet plots of the switch network and the clock generator, from the benches' own runs.

    python3 doc/plot_sw.py RON_RUN_DIR CLKGEN_RUN_DIR

RON_RUN_DIR holds ron_curves.txt (benches/ron.sp, DC sweep), CLKGEN_RUN_DIR clkgen_phases.txt
(benches/clkgen.sp); both are ngspice wrdata tables (x, y pairs). Writes doc/ron_ss_cold.png and
doc/clkgen_phases_tt.png.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def table(path, ncols):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * ncols:
        raise SystemExit(f"{path}: expected {2 * ncols} columns, found {data.shape}")
    return data[:, 0], data[:, 1::2]


def ron_plot(run_dir, out):
    names = ["in (TG, L 0.3)", "cm/sum (PMOS)", "rp (PMOS)", "rn (NMOS)", "tout (TG, L 0.3)", "tin (PMOS)"]
    ranges = [(0.45, 0.75), (0.70, 0.80), (0.85, 0.95), (0.25, 0.35), (0.50, 0.70), (0.70, 0.80)]
    v, r = table(f"{run_dir}/ron_curves.txt", len(names))
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for k, (name, (lo, hi)) in enumerate(zip(names, ranges)):
        line, = ax.semilogy(v, r[:, k], lw=0.8, alpha=0.45)
        m = (v >= lo - 1e-9) & (v <= hi + 1e-9)
        ax.semilogy(v[m], r[m, k], lw=2.2, color=line.get_color(), label=name)
    ax.set_ylim(100, 1e5)
    ax.set_xlabel("node voltage (V)")
    ax.set_ylabel("Ron (ohm)")
    ax.set_title("scnet switches at ss_cold (1.08 V, -20 C); bold: node range in use")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def phase_plot(run_dir, out):
    t, y = table(f"{run_dir}/clkgen_phases.txt", 5)
    names = ["CLK", "p1", "p1d", "p2", "p2d"]
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=True)
    for ax, t0 in zip(axes, (2.85e-6, 2.975e-6)):
        m = (t > t0 - 2e-9) & (t < t0 + 10e-9)
        for k, name in enumerate(names):
            ax.plot((t[m] - t0) * 1e9, y[m, k] + 0.0 * k, label=name, lw=1.2)
        ax.set_xlabel(f"time from CLK edge at {t0 * 1e6:.3f} us (ns)")
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("V")
    axes[0].set_title("CLK rises: p2, p2d fall, then p1", fontsize=9)
    axes[1].set_title("CLK falls: p1, p1d fall, then p2", fontsize=9)
    axes[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    ron_plot(sys.argv[1], "doc/ron_ss_cold.png")
    phase_plot(sys.argv[2], "doc/clkgen_phases_tt.png")
