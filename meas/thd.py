"""Harmonic distortion of a sampled integrator output, for the thd bench.

The integrator is a sampled system: its output is read once a clock period, at the end of each
integrate phase (a falling edge of the clock vector named by --clock), interpolated linearly
between the simulator's time points. The input sine is coherent, `cycles` whole periods in `n`
samples, so each harmonic falls on one DFT bin (k * cycles, folded about n/2 where it aliases)
and no window is needed.

    THD = 10 log10( sum_{k=2..5} |X[k cycles]|^2 / |X[cycles]|^2 )

Printed: thd_db, the fundamental's peak (amp_v) and each harmonic against it (h2_db .. h5_db).
A harmonic that folds onto the fundamental's bin or DC, too few samples, or an edge count short
of skip + n fails: a figure that cannot be made is never a zero.

    python3 meas/thd.py thd.dat --out outp,outn --clock p2 --skip 8 --n 64 --cycles 5
"""
import argparse
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wavedata import (WaveError, column, crossings, print_figures, read_wrdata,  # noqa: E402
                      run_file, sample)

HARMONICS = (2, 3, 4, 5)


def bin_of(k, cycles, n):
    """The DFT bin (0..n/2) where harmonic k of a tone at bin `cycles` lands, folded."""
    b = (k * cycles) % n
    return min(b, n - b)


def harmonics(x, cycles):
    """Peak amplitude of the fundamental and of harmonics 2-5 of samples x (a whole number of
    periods of the input: `cycles` in len(x))."""
    n = len(x)
    if n < 8:
        raise WaveError(f"thd: {n} samples, too few")
    if not 0 < cycles < n / 2:
        raise WaveError(f"thd: {cycles} cycles in {n} samples is not below Nyquist")
    if math.gcd(cycles, n) != 1:
        raise WaveError(f"thd: {cycles} cycles in {n} samples share a factor: samples repeat")
    bins = {k: bin_of(k, cycles, n) for k in HARMONICS}
    for k, b in bins.items():
        if b in (0, cycles) or (2 * b == n):
            raise WaveError(f"thd: harmonic {k} folds onto bin {b} (DC, fundamental or Nyquist)")
    mean = sum(x) / n

    def amp(b):
        s = sum((v - mean) * cmath.exp(-2j * math.pi * b * i / n) for i, v in enumerate(x))
        return 2 * abs(s) / n

    a1 = amp(cycles)
    if a1 <= 0:
        raise WaveError("thd: no fundamental")
    return a1, {k: amp(b) for k, b in bins.items()}


def thd(x, cycles):
    """thd_db, amp_v and h{k}_db of samples x."""
    a1, h = harmonics(x, cycles)
    p = sum(a * a for a in h.values())
    out = {"thd_db": 10 * math.log10(max(p, 1e-300) / (a1 * a1)), "amp_v": a1}
    for k, a in h.items():
        out[f"h{k}_db"] = 20 * math.log10(max(a, 1e-150) / a1)
    return out


def samples_at_edges(w, out, clock, skip, n):
    """The differential output (out: 'p,n', or one name) at n falling edges of clock after skip."""
    names = out.split(",")
    if len(names) not in (1, 2):
        raise WaveError(f"thd: --out {out!r} is neither one vector nor two")
    t = column(w, "time")
    v = column(w, names[0])
    if len(names) == 2:
        v = [a - b for a, b in zip(v, column(w, names[1]))]
    c = column(w, clock)
    lo, hi = min(c), max(c)
    if hi - lo <= 0:
        raise WaveError(f"thd: clock {clock!r} never changes")
    edges = crossings(t, c, (lo + hi) / 2, rising=False)
    if len(edges) < skip + n:
        raise WaveError(f"thd: {len(edges)} falling edges of {clock}, need {skip} + {n}")
    return [sample(t, v, e) for e in edges[skip:skip + n]]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("file")
    ap.add_argument("--out", required=True, help="differential output as 'p,n' (or one vector)")
    ap.add_argument("--clock", required=True, help="the integrate phase; sampled at its falls")
    ap.add_argument("--skip", type=int, required=True, help="falling edges left out first")
    ap.add_argument("--n", type=int, required=True, help="samples judged")
    ap.add_argument("--cycles", type=int, required=True, help="input periods in those samples")
    a = ap.parse_args(argv)
    path = run_file(a.file)
    try:
        x = samples_at_edges(read_wrdata(path), a.out, a.clock, a.skip, a.n)
        figs = thd(x, a.cycles)
    except WaveError as e:
        print(f"measurement failed: {e}")
        return 1
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
