"""Figures that a deck's `meas` cannot make, read from the waveform a bench wrote.

    python3 meas/figures.py function FILE --bursts N   worst step error of the whole integrator
    python3 meas/figures.py settle FILE                settling of the stretched integrate phases
    python3 meas/figures.py wakeup FILE                first settled integrate phase after PD falls
    python3 meas/figures.py startup FILE               start-up from every node at 0 V

FILE is taken in $SIGNOFF_DIR (the bench's run folder) when it is relative and that is set.
Each prints its figures as `name = number` and exits non-zero (printing why) when the waveform
cannot give them. Time is in seconds in the file; figures are in the units their names say.
Vectors are named as the bench saves them: clk, pd, ready, inp, inn, vrefp, vrefn, dfb, outp,
outn, p2d (the delayed integrate phase at the switches), iota (OTA supply current, A).
"""
import argparse
import os
import sys

from wavedata import WaveError, column, crossings, read_wrdata, sample

FULL_SCALE = 0.6        # V: the function rows' error is a share of 0.6 V
GAIN = 0.5              # Cs/Ci
SETTLE_AT = 100e-9      # s after t0 (p2d at 50 %)
SETTLE_TOL = 1e-3       # 0.1 % of the step
END_GUARD = 0.5e-9      # s before the CLK edge that ends p2: the integrate phase's settled value
PRE_GUARD = 10e-9       # s before p2d rises: the value held from the sampling phase


def _thr(v):
    """Logic threshold: half way between a logic vector's lowest and highest value."""
    lo, hi = min(v), max(v)
    if hi - lo < 0.3:
        raise WaveError("logic vector never swings (stuck or missing)")
    return 0.5 * (lo + hi)


def _pd_fall(t, pd):
    """The one time PD falls in a bench that wakes once."""
    pdf = crossings(t, pd, _thr(pd), False)
    if len(pdf) != 1:
        raise WaveError(f"PD fell {len(pdf)} times; the bench wakes once")
    return pdf[0]


def _diff(w, a, b):
    return [x - y for x, y in zip(column(w, a), column(w, b))]


def function_error(w, bursts):
    """Worst |y - y_ideal| over every integrate phase after READY, in % of 0.6 V.

    y_ideal[n] = y_ideal[n-1] + 0.5 (Vin - Vdac) from 0 at reset. Vin is INP-INN when p1 ends
    (CLK falling), Vdac is +(VREFP-VREFN) with DFB high in mid-p2, else -(VREFP-VREFN), y is
    OUTP-OUTN 0.5 ns before the CLK rising edge that ends p2. The first integrate phase is the one
    ending on the CLK edge that raised READY; a burst ends where PD rises (or the record ends)."""
    t = column(w, "time")
    clk, ready, pd, dfb = (column(w, n) for n in ("clk", "ready", "pd", "dfb"))
    vin, vref, y = _diff(w, "inp", "inn"), _diff(w, "vrefp", "vrefn"), _diff(w, "outp", "outn")
    rise = crossings(t, clk, _thr(clk), True)
    fall = crossings(t, clk, _thr(clk), False)
    rdy = crossings(t, ready, _thr(ready), True)
    pdr = crossings(t, pd, _thr(pd), True)
    dfb_thr = _thr(dfb)
    if len(rdy) != bursts:
        raise WaveError(f"READY rose {len(rdy)} times, the bench runs {bursts} bursts")
    worst, steps, ymax = 0.0, 0, 0.0
    for r in rdy:
        edges = [e for e in rise if e <= r]
        if not edges or r - edges[-1] > 5e-9:
            raise WaveError(f"READY rose at {r*1e9:.1f} ns, not within 5 ns of a CLK rising edge")
        stop = min([p for p in pdr if p > r], default=t[-1])
        ends = [e for e in rise if edges[-1] <= e <= stop and e + 1e-9 < t[-1]]
        yi, n = 0.0, 0
        for e in ends:
            f = max([x for x in fall if x < e], default=None)
            if f is None:
                raise WaveError(f"no p1 before the integrate phase ending at {e*1e9:.1f} ns")
            dac = sample(t, vref, 0.5 * (f + e)) * (1 if sample(t, dfb, 0.5 * (f + e)) > dfb_thr else -1)
            yi += GAIN * (sample(t, vin, f) - dac)
            ym = sample(t, y, e - 0.5e-9)
            worst = max(worst, abs(ym - yi))
            ymax = max(ymax, abs(yi))
            n += 1
        if n < 4:
            raise WaveError(f"burst from READY at {r*1e9:.1f} ns has only {n} integrate phases")
        steps += n
    return {"error_pct": 100 * worst / FULL_SCALE, "steps": steps, "ideal_peak_v": ymax}


def settle(w):
    """Settling of each integrate phase stretched beyond 500 ns (one up, one down).

    t0 is p2d at 50 % (the plates start to move) and t1 its fall. The settled value y_end is y
    END_GUARD before the CLK rising edge that ends the phase (the last one before t1): after that
    edge the switches open, and the charge they inject belongs to the next phase, not to this
    one's settling. The step is y_end minus y PRE_GUARD before t0 (the value held through the
    sampling phase). error_pct is |y(t0 + 100 ns) - y_end| over |step|; t_settle_ns is the last
    time from t0 to y_end's instant at which |y - y_end| exceeds 0.1 % of the step. The worse
    direction is reported."""
    t = column(w, "time")
    p2d, clk = column(w, "p2d"), column(w, "clk")
    rise = crossings(t, clk, _thr(clk), True)
    y = _diff(w, "outp", "outn")
    ups = crossings(t, p2d, _thr(p2d), True)
    downs = crossings(t, p2d, _thr(p2d), False)
    out = {}
    for t0 in ups:
        t1 = min([d for d in downs if d > t0], default=None)
        if t1 is None or t1 - t0 < 500e-9:
            continue
        ends = [r for r in rise if t0 < r < t1]
        if not ends:
            raise WaveError(f"no CLK rising edge ends the stretched phase at {t0*1e9:.1f} ns")
        te = ends[-1] - END_GUARD
        y0, yend = sample(t, y, t0 - PRE_GUARD), sample(t, y, te)
        step = yend - y0
        if abs(step) < 0.3:
            raise WaveError(f"stretched phase at {t0*1e9:.1f} ns steps only {step:.3f} V")
        err = 100 * abs(sample(t, y, t0 + SETTLE_AT) - yend) / abs(step)
        last = t0
        for ti, yi in zip(t, y):
            if t0 <= ti <= te and abs(yi - yend) > SETTLE_TOL * abs(step):
                last = ti
        key = "up" if step > 0 else "down"
        if key in out:
            raise WaveError("two stretched phases step the same way; the bench runs one each way")
        out[key] = (err, (last - t0) * 1e9, step)
    if set(out) != {"up", "down"}:
        raise WaveError(f"found stretched steps {sorted(out)}, need one up and one down")
    return {"error_pct": max(v[0] for v in out.values()),
            "t_settle_ns": max(v[1] for v in out.values()),
            "error_up_pct": out["up"][0], "error_down_pct": out["down"][0],
            "step_up_v": out["up"][2], "step_down_v": out["down"][2]}


def wakeup(w, late=4, suffix=""):
    """From PD falling to the end of the first integrate phase whose step is within 0.1 % of
    the steady-state step (t_ns), and the worst error of the step that ends as READY rises and
    of every later one (ready_err_pct, % of the steady-state step): READY must not rise before
    the steps are accurate. The input alternates, so steps alternate in sign: each step is judged
    against the mean of the last `late` steps of its own parity. suffix picks one of several
    circuits in the file (vectors outp<suffix>, outn<suffix>, ready<suffix>)."""
    t = column(w, "time")
    clk, pd = column(w, "clk"), column(w, "pd")
    y = _diff(w, "outp" + suffix, "outn" + suffix)
    ready = column(w, "ready" + suffix)
    pdf = _pd_fall(t, pd)
    ends = [e for e in crossings(t, clk, _thr(clk), True) if e > pdf and e + 1e-9 < t[-1]]
    if len(ends) < 2 * late + 4:
        raise WaveError(f"only {len(ends)} clock cycles after PD fell")
    rdy = crossings(t, ready, _thr(ready), True)
    if len(rdy) != 1:
        raise WaveError(f"READY rose {len(rdy)} times; the bench wakes once")
    near = [i for i, e in enumerate(ends) if abs(e - rdy[0]) <= 5e-9]
    if len(near) != 1 or near[0] < 1:
        raise WaveError(f"READY rose at {rdy[0]*1e9:.1f} ns, not on an integrate phase's end")
    ys = [sample(t, y, e - 0.5e-9) for e in ends]
    steps = [b - a for a, b in zip(ys, ys[1:])]     # steps[i] ends at ends[i + 1]
    ref = {}
    for par in (0, 1):
        tail = [s for i, s in enumerate(steps) if i % 2 == par][-late:]
        ref[par] = sum(tail) / len(tail)
    if abs(ref[0]) < 0.05 or abs(ref[1]) < 0.05 or ref[0] * ref[1] > 0:
        raise WaveError(f"late steps {ref[0]:.4f} / {ref[1]:.4f} V do not alternate")
    err = [abs(s - ref[i % 2]) / abs(ref[i % 2]) for i, s in enumerate(steps)]
    first = next((i for i, e in enumerate(err) if e <= SETTLE_TOL), None)
    if first is None:
        raise WaveError("no step came within 0.1 % of the steady-state step")
    return {"t_ns": (ends[first + 1] - pdf) * 1e9,
            "ready_err_pct": 100 * max(err[near[0] - 1:]),
            "t_ready_ns": (rdy[0] - pdf) * 1e9,
            "step_ss_v": abs(ref[first % 2])}


def _cycle_means(t, v, edges):
    """Mean of v over each period between consecutive edges (trapezoidal)."""
    out = []
    for a, b in zip(edges, edges[1:]):
        pts = [(a, sample(t, v, a))] + [(ti, vi) for ti, vi in zip(t, v) if a < ti < b] + [(b, sample(t, v, b))]
        area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(pts, pts[1:]))
        out.append(area / (b - a))
    return out


def startup(w, vcm=0.6, cm_tol=0.025, i_tol=0.10, late=4):
    """From PD falling until the OTA supply current (per-clock-cycle mean) stays within 10 % of
    its settled value (mean of the last `late` cycles) and the output common mode (per-cycle
    mean) within 25 mV of 0.6 V, in us."""
    t = column(w, "time")
    clk, pd, iota = column(w, "clk"), column(w, "pd"), column(w, "iota")
    cm = [(a + b) / 2 for a, b in zip(column(w, "outp"), column(w, "outn"))]
    pdf = _pd_fall(t, pd)
    edges = [e for e in crossings(t, clk, _thr(clk), True) if e > pdf]
    if len(edges) < 2 * late + 2:
        raise WaveError(f"only {len(edges)} clock cycles after PD fell")
    im, cmm = _cycle_means(t, iota, edges), _cycle_means(t, cm, edges)
    iset = sum(im[-late:]) / late
    if abs(iset) < 1e-6:
        raise WaveError(f"settled OTA current {iset*1e6:.3f} uA: the OTA never started")
    ok = [abs(i - iset) <= i_tol * abs(iset) and abs(c - vcm) <= cm_tol for i, c in zip(im, cmm)]
    if not ok[-1]:
        raise WaveError("OTA current or output common mode out of its band at the end of the record")
    k = len(ok)
    while k > 0 and ok[k - 1]:
        k -= 1
    return {"t_us": (edges[k] - pdf) * 1e6,
            "i_ota_ua": iset * 1e6, "vcm_v": sum(cmm[-late:]) / late}


def _worst_of(w, fn, duts):
    """fn on each circuit named by a suffix; the highest value of each figure, and each circuit's."""
    names = duts.split(",") if duts else [""]
    per = {n: fn(w, suffix=n) for n in names}
    out = {k: max(f[k] for f in per.values()) for k in per[names[0]]}
    if len(names) > 1:
        for n, f in per.items():
            out.update({f"{k}{n}": v for k, v in f.items()})
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["function", "settle", "wakeup", "startup"])
    ap.add_argument("file")
    ap.add_argument("--bursts", type=int, default=1)
    ap.add_argument("--duts", default="", help="wakeup: comma-separated suffixes of several circuits; the worst is printed, and each")
    a = ap.parse_args(argv)
    path = a.file
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)   # a bench's run folder
    try:
        w = read_wrdata(path)
        figs = {"function": lambda: function_error(w, a.bursts), "settle": lambda: settle(w),
                "wakeup": lambda: _worst_of(w, wakeup, a.duts), "startup": lambda: startup(w)}[a.what]()
    except WaveError as e:
        print(f"measurement failed: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
