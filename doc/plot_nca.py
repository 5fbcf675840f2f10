"""Datasheet plot of the NCA transfer against the Type-II law (bench ota_op, schematic).

    python3 doc/plot_nca.py RUN_DIR...   each RUN_DIR holds nca.dat (benches/ota_op.sp, wrdata);
                                         its corner is the folder's name

Writes doc/nca_law.png: for the PMOS NCA (input Iin from the input device, output D_p) and the
NMOS NCA (input the class-A copy, output D_n), the output current against the input current, both
over the quiescent input I0, as simulated and as the law gives it from the same Iin and the other
half's simulated output (benches/ota_op.sp says how). The shaded band, 0.2-1.8 I0, is where
nca_dev_pct is judged.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def read_table(path):
    """A DC sweep written by wrdata (wr_singlescale, wr_vecnames): {name: [values]}."""
    with open(path) as f:
        names = f.readline().split()
        rows = [[float(x) for x in line.split()] for line in f if line.strip()]
    if not rows or any(len(r) != len(names) for r in rows):
        raise ValueError(f"{path}: not a table of {len(names)} columns")
    return {n: [r[k] for r in rows] for k, n in enumerate(names)}


def _at_zero(x, y):
    """y where the sweep variable x crosses 0 (the quiescent point)."""
    k = min(range(len(x)), key=lambda i: abs(x[i]))
    return y[k]


def main(run_dirs, out=os.path.join(HERE, "nca_law.png")):
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    for run in run_dirs:
        w = read_table(os.path.join(run, "nca.dat"))
        vid = w["v-sweep"]
        corner = os.path.basename(os.path.normpath(run))
        for ax, (i_in, i_on, pred) in zip(axes, (("iinp", "ionp", "pred"), ("iinq", "ionq", "predq"))):
            a = [abs(v) for v in w[i_in]]
            b = [abs(v) for v in w[i_on]]
            c = [abs(v) for v in w[pred]]
            i0 = _at_zero(vid, a)
            line, = ax.plot([v / i0 for v in a], [v / i0 for v in b], lw=1.4, label=f"{corner} simulated")
            ax.plot([v / i0 for v in a], [v / i0 for v in c], lw=1.0, ls="--", color=line.get_color(),
                    label=f"{corner} law")
    for ax, title in zip(axes, ("PMOS NCA (D_p)", "NMOS NCA (D_n, fed by the copy)")):
        ax.axvspan(0.2, 1.8, color="0.9", zorder=0)
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("Iin / I0")
        ax.set_xlim(0, 2.1)
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("Ion / I0")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle("NCA transfer against the Type-II law (ota_op, schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
