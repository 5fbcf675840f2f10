"""Ideal second-order, 1-bit delta-sigma loop around the first integrator: how far its output swings.

The loop (Boser-Wooley form, both integrators delaying, one comparator on the second):
    y[n]    = +1 if x2[n] >= 0 else -1
    x1[n+1] = x1[n] + a1 (u[n] - y[n] Vd)          a1 = Cs/Ci = 0.5, the first integrator
    x2[n+1] = x2[n] + a2 (x1[n] - y[n] Vd)         a2 = 0.5, the second
Vd = VREFP - VREFN is the DAC's differential level; u and x1 are differential volts. Everything
scales with Vd, so the swing of x1 is a multiple of Vd that depends on u / Vd alone.

    python3 model/loop2.py     prints the peak |x1| / Vd over input levels and frequencies, and
                               the largest Vd that keeps |x1| <= 0.3 V up to each input level
"""
import math
import sys

A1 = 0.5           # Cs / Ci of the first integrator
A2 = 0.5           # the second integrator's gain
SWING = 0.3        # V: the OTA's designed differential output range is +-0.3 V


def loop(u, vd, a1=A1, a2=A2, sign=1):
    """Run the loop over the input sequence u; returns (x1 list, y list). sign=-1 flips the
    comparator (positive feedback), kept for the tests."""
    if not vd > 0:
        raise ValueError(f"DAC level Vd must be positive, got {vd}")
    u = list(u)
    if not u:
        raise ValueError("empty input sequence")
    x1 = x2 = 0.0
    xs, ys = [], []
    for un in u:
        y = sign * (1 if x2 >= 0 else -1)
        x1, x2 = x1 + a1 * (un - y * vd), x2 + a2 * (x1 - y * vd)
        xs.append(x1)
        ys.append(y)
    return xs, ys


def sine(amp, cycles_per_sample, n):
    return [amp * math.sin(2 * math.pi * cycles_per_sample * k) for k in range(n)]


def peak_x1(ratio, n=16384, freqs=(1 / 4096, 1 / 512, 1 / 64)):
    """Peak |x1| / Vd for a sine of amplitude ratio x Vd, worst over a few frequencies (Vd = 1)."""
    return max(max(abs(x) for x in loop(sine(ratio, f, n), 1.0)[0]) for f in freqs)


def main():
    print("input amplitude / Vd   peak |x1| / Vd   largest Vd for |x1| <= 0.3 V   input peak there")
    for ratio in (0.1, 0.25, 0.4, 0.5):
        k = peak_x1(ratio)
        vd = SWING / k
        print(f"{ratio:20.2f} {k:16.3f} {vd:24.3f} V {ratio * vd:16.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
