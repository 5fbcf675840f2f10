"""Datasheet plots of the switch network and the clock generator, from the benches' own runs.

    python3 doc/plot_sw.py RON_RUN_DIR CLKGEN_RUN_DIR

RON_RUN_DIR holds run.log of benches/ron.sp (its "window" lines: switch, node voltage, R, C),
CLKGEN_RUN_DIR clkgen_phases.txt (benches/clkgen.sp, an ngspice wrdata table of x, y pairs).
Writes doc/ron_ss_cold.png and doc/clkgen_phases_tt.png.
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


def windows(path):
    """The switch bench's windows from its run log: {switch: [(node V, R ohm, C F), ...]}."""
    out = {}
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if len(f) == 5 and f[0] == "window":
                out.setdefault(f[1], []).append(tuple(float(x) for x in f[2:]))
    if not out:
        raise SystemExit(f"{path}: no window lines (benches/ron.sp)")
    return out


def ron_plot(run_dir, out):
    names = {"in": "in (TG, L 0.3)", "cm": "cm (PMOS)", "sum": "sum (PMOS)", "rp": "rp (PMOS)",
             "rn": "rn (NMOS)", "tout": "tout (TG, L 0.3)", "tin": "tin (PMOS)", "lx": "Cx plate (PMOS)"}
    w = windows(f"{run_dir}/run.log")
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for kind, label in names.items():
        for side, style in (("p", "o-"), ("n", "s--")):
            pts = sorted(w.get(f"{kind}_{side}", []))
            if not pts:
                continue
            v = np.array([p[0] for p in pts])
            tau = np.array([p[1] * p[2] for p in pts]) * 1e9
            line, = ax.plot(v, tau, style, ms=3, lw=1.0, label=label if side == "p" else None,
                            color=None if side == "p" else last)
            last = line.get_color()
    ax.axhline(2.0, color="k", lw=0.8, ls=":")
    ax.set_xlabel("node voltage (V)")
    ax.set_ylabel("R x C (ns)")
    ax.set_title("scnet switches at ss_cold (1.08 V, -20 C), extracted; p solid, n dashed", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left", ncol=2)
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
