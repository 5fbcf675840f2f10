"""Figures that a deck's `meas` cannot make, read from the waveform a bench wrote.

    python3 meas/figures.py function FILE --bursts N   worst step error of the whole integrator
    python3 meas/figures.py settle FILE                settling of the stretched integrate phases
    python3 meas/figures.py step FILE                  overshoot and ringing of small stretched steps
    python3 meas/figures.py wakeup FILE                first settled integrate phase after PD falls
    python3 meas/figures.py startup FILE               start-up from every node at 0 V
    python3 meas/figures.py overload FILE              recovery from 8 cycles past range

FILE is taken in $SIGNOFF_DIR (the bench's run folder) when it is relative and that is set.
Each prints its figures as `name = number` and exits non-zero (printing why) when the waveform
cannot give them. Time is in seconds in the file; figures are in the units their names say.
Vectors are named as the bench saves them: clk, pd, ready, inp, inn, vrefp, vrefn, dfb, outp,
outn, p2d (the delayed integrate phase at the switches), iota (OTA supply current, A), rst,
ovl (the overload bench's hold of DFB).
"""
import argparse
import bisect
import math
import statistics
import sys

from wavedata import WaveError, column, crossings, print_figures, read_wrdata, run_file, sample

FULL_SCALE = 0.6        # V: the function rows' error is a share of 0.6 V
GAIN = 0.5              # Cs/Ci
SETTLE_AT = 100e-9      # s after t0 (p2d at 50 %)
STEP_RANGE = (5e-3, 0.1)  # V: a small step, the OTA linear
RING_BAND = 1e-3        # excursions counted beyond 0.1 % of the step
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


def stretched_phases(w):
    """The integrate phases stretched beyond 500 ns, in time order: (t, y, [(t0, y0, yend, te)])
    with y = OUTP - OUTN, t0 p2d at 50 %, te END_GUARD before the last CLK rising edge before p2d
    falls, y0 = y PRE_GUARD before t0 and yend = y at te (settle's definitions, below)."""
    t = column(w, "time")
    p2d, clk = column(w, "p2d"), column(w, "clk")
    rise = crossings(t, clk, _thr(clk), True)
    y = _diff(w, "outp", "outn")
    ups = crossings(t, p2d, _thr(p2d), True)
    downs = crossings(t, p2d, _thr(p2d), False)
    out = []
    for t0 in ups:
        t1 = min([d for d in downs if d > t0], default=None)
        if t1 is None or t1 - t0 < 500e-9:
            continue
        ends = [r for r in rise if t0 < r < t1]
        if not ends:
            raise WaveError(f"no CLK rising edge ends the stretched phase at {t0*1e9:.1f} ns")
        te = ends[-1] - END_GUARD
        out.append((t0, sample(t, y, t0 - PRE_GUARD), sample(t, y, te), te))
    return t, y, out


def _each_way(w, measure, directions):
    """measure(t, y, t0, y0, yend, te) on each integrate phase stretched beyond 500 ns, keyed by
    its step's direction (a rising step "up", a falling one "down"): one for each of
    `directions`, no more and no less."""
    t, y, phases = stretched_phases(w)
    out = {}
    for t0, y0, yend, te in phases:
        key = "up" if yend > y0 else "down"
        if key in out:
            raise WaveError("two stretched phases step the same way; the bench runs one each way")
        out[key] = measure(t, y, t0, y0, yend, te)
    if set(out) != set(directions):
        raise WaveError(f"found stretched steps {sorted(out)}, need one {' and one '.join(directions)}")
    return out


def settle(w, directions=("up", "down")):
    """Settling of each integrate phase stretched beyond 500 ns: one for each of `directions`
    (a rising step "up", a falling one "down"), no more and no less.

    t0 is p2d at 50 % (the plates start to move) and t1 its fall. The settled value y_end is y
    END_GUARD before the CLK rising edge that ends the phase (the last one before t1): after that
    edge the switches open, and the charge they inject belongs to the next phase, not to this
    one's settling. The step is y_end minus y PRE_GUARD before t0 (the value held through the
    sampling phase). error_pct is |y(t0 + 100 ns) - y_end| over |step|; t_settle_ns is the last
    time from t0 to y_end's instant at which |y - y_end| exceeds 0.1 % of the step. The worse
    direction is reported."""
    def one(t, y, t0, y0, yend, te):
        step = yend - y0
        if abs(step) < 0.3:
            raise WaveError(f"stretched phase at {t0*1e9:.1f} ns steps only {step:.3f} V")
        err = 100 * abs(sample(t, y, t0 + SETTLE_AT) - yend) / abs(step)
        last = t0
        for ti, yi in zip(t, y):
            if t0 <= ti <= te and abs(yi - yend) > SETTLE_TOL * abs(step):
                last = ti
        return err, (last - t0) * 1e9, step

    out = _each_way(w, one, directions)
    figs = {"error_pct": max(v[0] for v in out.values()),
            "t_settle_ns": max(v[1] for v in out.values())}
    for key in directions:
        figs.update({f"error_{key}_pct": out[key][0], f"t_settle_{key}_ns": out[key][1],
                     f"step_{key}_v": out[key][2]})
    return figs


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


def _running_mean(t, v, period, start, floor=None):
    """Mean of v over the period before each time point after `start` (trapezoidal, exact for v
    piecewise linear between points): [(t_i, mean over [t_i - period, t_i])]. With floor, the
    window never reaches before floor (it grows from floor over the first period)."""
    if floor is None and start - period < t[0]:
        raise WaveError("a running mean would reach before the record")
    area = [0.0]
    for i in range(1, len(t)):
        area.append(area[-1] + (t[i] - t[i - 1]) * (v[i] + v[i - 1]) / 2)

    def area_at(ts):
        j = bisect.bisect_right(t, ts) - 1
        if j >= len(t) - 1:
            return area[-1]
        return area[j] + (ts - t[j]) * (v[j] + sample(t, v, ts)) / 2

    out = []
    for i, ti in enumerate(t):
        if ti > start:
            a = ti - period if floor is None else max(ti - period, floor)
            out.append((ti, (area[i] - area_at(a)) / (ti - a)))
    return out


def _settled_from(points, ok, floor):
    """The first time from which every later point is ok, and never before floor; None if the
    last point is not ok."""
    last_bad = None
    for i, (ti, v) in enumerate(points):
        if not ok(v):
            last_bad = i
    if last_bad == len(points) - 1:
        return None
    t_ok = points[last_bad + 1][0] if last_bad is not None else points[0][0]
    return max(t_ok, floor)


def startup(w, vcm=0.6, cm_tol=0.025, i_tol=0.10, late=4):
    """From PD falling until the OTA supply current stays within 10 % of its settled value and
    the output common mode within 25 mV of 0.6 V, in us (t_us).

    Both are judged at every time point as their mean over the clock period before it, so that
    the ripple and switching spikes of each cycle average out while the figure resolves a time
    step, not a cycle. The current from one period after PD falls on; its settled value is its
    mean over the last `late` clock cycles. The common mode (OUTP + OUTN) / 2 from rst's fall on,
    its window never reaching before that fall (it grows over the first period): while rst ties
    the outputs to VCMO the common mode says nothing, so the figure never ends before rst falls,
    and an excursion right after the fall counts. t_rst_us: rst's fall after PD's; i_ota_ua,
    vcm_v: the settled current and common mode; cm_peak_mv: the largest |CM - vcm| at any time
    point after rst falls (the switching spikes, judged by no row)."""
    t = column(w, "time")
    clk, pd, rst, iota = column(w, "clk"), column(w, "pd"), column(w, "rst"), column(w, "iota")
    cm = [(a + b) / 2 for a, b in zip(column(w, "outp"), column(w, "outn"))]
    pdf = _pd_fall(t, pd)
    rstf = crossings(t, rst, _thr(rst), False, after=pdf)
    if len(rstf) != 1:
        raise WaveError(f"rst fell {len(rstf)} times after PD fell; the bench wakes once")
    edges = [e for e in crossings(t, clk, _thr(clk), True) if e > pdf]
    if len(edges) < 2 * late + 2:
        raise WaveError(f"only {len(edges)} clock cycles after PD fell")
    period = statistics.median(b - a for a, b in zip(edges, edges[1:]))
    iset = sum(_cycle_means(t, iota, edges[-late - 1:])) / late
    if iset < 1e-6:
        raise WaveError(f"settled OTA current {iset*1e6:.3f} uA: the OTA never started")
    t_i = _settled_from(_running_mean(t, iota, period, pdf + period),
                        lambda i: abs(i - iset) <= i_tol * iset, pdf)
    t_cm = _settled_from(_running_mean(t, cm, period, rstf[0], floor=rstf[0]),
                         lambda c: abs(c - vcm) <= cm_tol, rstf[0])
    if t_i is None or t_cm is None:
        raise WaveError("OTA current or output common mode out of its band at the end of the record")
    return {"t_us": (max(t_i, t_cm) - pdf) * 1e6, "t_rst_us": (rstf[0] - pdf) * 1e6,
            "i_ota_ua": iset * 1e6, "vcm_v": sum(_cycle_means(t, cm, edges[-late - 1:])) / late,
            "cm_peak_mv": 1e3 * max(abs(c - vcm) for ti, c in zip(t, cm) if ti >= rstf[0])}


def overload(w, judge_from=3, keep=2, in_range=0.3):
    """Recovery from an overload: the integrate phases whose DFB the bench held (ovl high at the
    CLK falling edge that starts p2) are one block; the phases after it are under the quantiser.

    A step is y 0.5 ns before the CLK rising edge that ends its integrate phase less the same for
    the phase before. Its reference is the last step of the same sign in the record, which must
    start and end within +-in_range V (the output back in range, in the quantiser's limit cycle
    between the same two levels): the ideal 0.5 (Vin - Vdac) is not exact (the OTA's finite gain
    leaves steps 0.2-0.3 % short) and its shortfall depends on the levels a step runs between.
    step_err_pct: worst |step - reference| / |reference| from the judge_from-th phase after the
    block on (the row's 'within 0.1 % again within 2 cycles'); recovery_phases: phases after the
    block before the steps stay within 0.1 %; in_range_phase: the first phase after the block that
    starts within +-in_range V (the charge beyond the rails unwound), in_range_err_pct: the worst
    error from there on (the OTA's own recovery); pre_dev_pct: the same error of the `keep` steps
    before the block (their levels differ, so it is a check, not a row). i_dev_pct: the OTA's
    supply current, mean over the last `keep` cycles, against its mean over the `keep` cycles
    before the block (cycles from one CLK rising edge to the next)."""
    t = column(w, "time")
    clk, ovl = column(w, "clk"), column(w, "ovl")
    y, iota = _diff(w, "outp", "outn"), column(w, "iota")
    rise = [r for r in crossings(t, clk, _thr(clk), True) if r + 0.5e-9 < t[-1]]
    fall = crossings(t, clk, _thr(clk), False)
    ovl_thr = _thr(ovl)
    # one integrate phase per CLK falling edge that a rising edge follows and one precedes
    phases = []
    for f in fall:
        before = [r for r in rise if r < f]
        after = [r for r in rise if r > f]
        if before and after:
            e0, e1 = before[-1], after[0]
            phases.append((sample(t, y, e1 - 0.5e-9) - sample(t, y, e0 - 0.5e-9),
                           sample(t, y, e0 - 0.5e-9), sample(t, y, e1 - 0.5e-9),
                           sample(t, ovl, f) > ovl_thr, e0, e1))
    held = [i for i, p in enumerate(phases) if p[3]]
    if not held:
        raise WaveError("no integrate phase with DFB held (ovl never high at a CLK falling edge)")
    if held != list(range(held[0], held[-1] + 1)):
        raise WaveError("the phases with DFB held are not one block")
    pre, post = phases[:held[0]], phases[held[-1] + 1:]
    if len(pre) < keep or len(post) < judge_from + 2 * keep:
        raise WaveError(f"{len(pre)} phases before and {len(post)} after the overload: too few")
    ref = {}
    for sign in (1, -1):
        last = [p for p in post if p[0] * sign > 0]
        if not last:
            raise WaveError(f"no {'rising' if sign > 0 else 'falling'} step after the overload")
        step, y0, y1 = last[-1][:3]
        if max(abs(y0), abs(y1)) > in_range:
            raise WaveError(f"last {'rising' if sign > 0 else 'falling'} step runs from {y0:.3f} "
                            f"to {y1:.3f} V: the output is not back within +-{in_range} V")
        ref[sign] = step

    def err(p):
        r = ref[1 if p[0] > 0 else -1] if p[0] != 0 else ref[1]
        return 100 * abs(p[0] - r) / abs(r)

    errs = [err(p) for p in post]
    k = len(errs)
    while k > 0 and errs[k - 1] <= 100 * SETTLE_TOL:
        k -= 1
    i_pre = _cycle_means(t, iota, [p[4] for p in pre[-keep:]] + [phases[held[0]][4]])
    i_post = _cycle_means(t, iota, [p[5] for p in post[-keep - 1:]])
    ipre, ipost = sum(i_pre) / keep, sum(i_post) / keep
    if ipre < 1e-6:
        raise WaveError(f"OTA current before the overload {ipre*1e6:.3f} uA: the OTA is off")
    back = next(i for i, p in enumerate(post) if abs(p[1]) <= in_range)
    return {"step_err_pct": max(errs[judge_from - 1:]),
            "recovery_phases": k,
            "in_range_phase": back + 1, "in_range_err_pct": max(errs[back:]),
            "pre_dev_pct": max(err(p) for p in pre[-keep:]),
            "i_dev_pct": 100 * abs(ipost - ipre) / ipre,
            "i_pre_ua": ipre * 1e6, "i_post_ua": ipost * 1e6,
            "held_phases": len(held), "step_up_v": ref[1], "step_down_v": ref[-1]}


def pm_from_overshoot(os):
    """Phase margin (deg) of the second-order loop whose closed-loop step overshoots by os (a
    fraction): damping from the overshoot, then the margin of the open loop with that damping.
    No overshoot gives the critically damped loop's 76.3 deg."""
    if os < 0 or os >= 1:
        raise WaveError(f"overshoot {os:.3g} outside 0-1")
    if os == 0:
        zeta = 1.0
    else:
        lg = math.log(os)
        zeta = min(1.0, -lg / math.sqrt(math.pi ** 2 + lg ** 2))
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step(w, directions=("up", "down")):
    """Small-step response of each integrate phase stretched beyond 500 ns: one each way.

    t0, te, y0 and y_end as in settle. The error e = (y - y_end) / step is followed from the first
    time y reaches y_end (the feedthrough kick before it, against the step, is no ringing) to te
    and split into lobes at its zero crossings. overshoot_pct is the first lobe's peak, ring_count
    the number of lobes whose peak exceeds 0.1 % of the step, ring_ratio the second lobe's peak
    over the first's (0 with no second lobe or a first within 0.1 %), pm_step_deg the phase margin that the overshoot
    implies for a second-order loop. The worse direction is reported, and each."""
    def one(t, y, t0, y0, yend, te):
        size = yend - y0
        if not STEP_RANGE[0] <= abs(size) <= STEP_RANGE[1]:
            raise WaveError(f"stretched phase at {t0*1e9:.1f} ns steps {size*1e3:.2f} mV, "
                            f"not a small step ({STEP_RANGE[0]*1e3:.0f}-{STEP_RANGE[1]*1e3:.0f} mV)")
        err = [(yi - yend) / size for ti, yi in zip(t, y) if t0 <= ti <= te]
        first = next((i for i, e in enumerate(err) if e >= 0), None)
        lobes = []
        if first is not None:
            peak, sign = 0.0, 1
            for e in err[first:]:
                if e * sign < 0:
                    lobes.append(peak)
                    peak, sign = 0.0, -sign
                peak = max(peak, abs(e))
            lobes.append(peak)
        overshoot = lobes[0] if lobes else 0.0
        return {"overshoot_pct": 100 * overshoot,
                "ring_count": sum(1 for p in lobes if p > RING_BAND),
                "ring_ratio": lobes[1] / lobes[0] if len(lobes) > 1 and lobes[0] > RING_BAND else 0.0,
                "pm_step_deg": pm_from_overshoot(overshoot),
                "step_mv": 1e3 * size}

    out = _each_way(w, one, directions)
    worse = {"overshoot_pct": max, "ring_count": max, "ring_ratio": max, "pm_step_deg": min}
    figs = {k: pick(out[d][k] for d in directions) for k, pick in worse.items()}
    for d in directions:
        o = out[d]
        figs.update({f"overshoot_{d}_pct": o["overshoot_pct"], f"ring_count_{d}": o["ring_count"],
                     f"ring_ratio_{d}": o["ring_ratio"], f"pm_step_{d}_deg": o["pm_step_deg"],
                     f"step_{d}_mv": o["step_mv"]})
    return figs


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
    ap.add_argument("what", choices=["function", "settle", "step", "wakeup", "startup", "overload"])
    ap.add_argument("file")
    ap.add_argument("--bursts", type=int, default=1)
    ap.add_argument("--duts", default="", help="wakeup: comma-separated suffixes of several circuits; the worst is printed, and each")
    a = ap.parse_args(argv)
    path = run_file(a.file)
    try:
        w = read_wrdata(path)
        figs = {"function": lambda: function_error(w, a.bursts), "settle": lambda: settle(w),
                "step": lambda: step(w),
                "wakeup": lambda: _worst_of(w, wakeup, a.duts), "startup": lambda: startup(w),
                "overload": lambda: overload(w)}[a.what]()
    except WaveError as e:
        print(f"measurement failed: {e}")
        return 1
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
