"""Synthetic waveforms with known answers for the measurement tests (written by the tests)."""
import math

T = 250e-9          # clock period
EDGE = 1e-9         # logic edge


def logic(t, rises, falls, hi=1.2):
    """A logic level with 1 ns linear edges at the given rising and falling times."""
    ev = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 0.0
    for te, up in ev:
        if t < te:
            break
        frac = min(1.0, (t - te) / EDGE)
        level = hi * (frac if up else 1 - frac)
    return level


def write(path, names, rows):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")


def times(stop, dt=0.5e-9):
    return [i * dt for i in range(int(stop / dt) + 1)]
