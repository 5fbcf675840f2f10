"""Waveform reading and timing primitives for the benches' post-processing.

A waveform file is what ngspice's `wrdata` writes with `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names (the first is time), then one row of numbers
per time point. Everything here raises WaveError on missing or garbled input: a measurement that
cannot be made is never a zero.
"""
import math
import os


class WaveError(Exception):
    """A waveform file or a measurement request that cannot give a figure."""


def read_wrdata(path, first="time"):
    """Return {name: [values]} from a wrdata file; `first` is the first column: 'time' for a
    transient, 'v-sweep' for a DC sweep, 'frequency' for an AC analysis."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise WaveError(f"cannot read waveform file {path}: {e}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = lines[0]
    if names[0].lower() != first:
        raise WaveError(f"{path}: first column is {names[0]!r}, not {first} (set wr_vecnames?)")
    cols = {n.lower(): [] for n in names}
    keys = list(cols)
    if len(keys) != len(names):
        raise WaveError(f"{path}: repeated vector names in header")
    for i, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}: line {i} has {len(row)} columns, header has {len(names)}")
        try:
            vals = [float(x) for x in row]
        except ValueError:
            raise WaveError(f"{path}: line {i} is not numeric: {' '.join(row)[:60]}") from None
        if not all(math.isfinite(v) for v in vals):
            raise WaveError(f"{path}: line {i} holds a non-finite value")
        for k, v in zip(keys, vals):
            cols[k].append(v)
    t = cols[first]
    if any(b < a for a, b in zip(t, t[1:])):
        raise WaveError(f"{path}: {first} is not monotonic")
    return cols


def run_file(path):
    """A bench's file: a relative path is taken in $SIGNOFF_DIR (the run folder) when that is set."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def print_figures(figs):
    """Each figure as the line 'name = number' that signoff reads."""
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def column(wave, name):
    """One vector of a waveform, by case-insensitive name, with a clear error if absent."""
    key = name.lower()
    if key not in wave:
        raise WaveError(f"vector {name!r} not in waveform (has {', '.join(wave)})")
    return wave[key]


def crossings(t, v, level, rising=True, after=-math.inf):
    """Times at which v crosses level upward (rising) or downward, linearly interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        hit = (a < 0 <= b) if rising else (a > 0 >= b)
        if hit:
            tc = t[i - 1] + (t[i] - t[i - 1]) * (a / (a - b)) if a != b else t[i]
            if tc > after:
                out.append(tc)
    return out


def sample(t, v, ts):
    """v at time ts, linearly interpolated; ts must lie inside the record."""
    if not t or ts < t[0] or ts > t[-1]:
        raise WaveError(f"sample time {ts:.4g} s outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= ts:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (ts - t[lo]) / (t[hi] - t[lo])


def last_outside(t, v, lo, hi, start, end):
    """Last time in [start, end] at which v lies outside [lo, hi]; start if it never does.

    Returns None if v is still outside the band at `end` (it has not settled in the record)."""
    last = start
    inside_at_end = True
    for ti, vi in zip(t, v):
        if ti < start or ti > end:
            continue
        if vi < lo or vi > hi:
            last = ti
            inside_at_end = False
        else:
            inside_at_end = True
    return last if inside_at_end else None
