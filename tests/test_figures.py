"""Tests of meas/figures.py and meas/wavedata.py on synthetic waveforms with known answers."""
import math

import pytest

import figures
from synth import EDGE, T, logic, times, write
from wavedata import WaveError, crossings, read_wrdata, sample

# ---------------------------------------------------------------- wave primitives

def test_crossings_rising_and_falling_interpolate():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert crossings(t, v, 0.5, True) == [0.5, 2.5]
    assert crossings(t, v, 0.5, False) == [1.5, 3.5]


def test_sample_interpolates_and_refuses_outside():
    assert sample([0, 2], [0, 4], 0.5) == 1.0
    with pytest.raises(WaveError):
        sample([0, 2], [0, 4], 3)


@pytest.mark.parametrize("text,msg", [
    ("", "fewer than two"),
    ("time v(a)\n0 1\n1 2\n", "first column"),
    ("time a\n0 1\n1 x\n2 3\n", "not numeric"),
    ("time a\n0 1\n1 2 3\n2 3\n", "columns"),
    ("time a\n0 1\n2 2\n1 3\n", "monotonic"),
])
def test_garbled_wrdata_fails(tmp_path, text, msg):
    if msg == "first column":
        text = "v(a) time\n0 1\n1 2\n2 3\n"
    p = tmp_path / "w.dat"
    p.write_text(text)
    with pytest.raises(WaveError, match=msg):
        read_wrdata(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.dat")

# ---------------------------------------------------------------- function (whole integrator)

def integrator_wave(path, y_offset=0.0, gain=0.5, swap=False, bursts=1, pattern=None, leak=0.0,
                    dfb_delay=60e-9):
    """An ideal integrator clocked at 4 MHz: PD falls at 100 ns, READY rises on the 6th CLK rising
    edge; each step is gain * (Vin - Vdac) + leak, the output moves in the first 10 ns of p2.
    DFB for a cycle is set dfb_delay after the CLK edge that starts its p1 (60 ns: mid-p1;
    0.3 ns: as a quantiser sets it, right after the edge that ends the previous p2)."""
    pattern = pattern or [(0.2, 1), (-0.1, 0), (0.3, 1), (-0.3, 0), (0.0, 1), (0.1, 0)]
    t0, n = 100e-9, len(pattern)
    rises = [t0 + 50e-9 + k * T for k in range(n + 8)]
    falls = [r + T / 2 for r in rises]
    first = 5                                  # READY edge index
    rdy = [rises[first]]
    pdr = [rises[first + n - 1] + 60e-9]       # PD rises in the p1 after the last step
    ts = times(pdr[0] + 200e-9)

    def vin_at(k):                              # sample of cycle k (its p1 ends at falls[k-1])
        return pattern[k - first][0] if first <= k < first + n else 0.0

    rows = []
    for t in ts:
        clk = logic(t, rises, falls)
        # the cycle whose p2 we are in, or last completed
        yv, k_int = 0.0, None
        acc = 0.0
        for k in range(first, first + n):
            f, e = falls[k - 1], rises[k]
            vin, d = pattern[k - first]
            vdac = 0.6 if d else -0.6
            step = gain * (vin - vdac) + leak
            if t >= f:
                acc += step * min(1.0, (t - f) / 10e-9)
        yv = acc + y_offset
        if t > pdr[0]:
            yv = y_offset
        # input changes in mid-p2 before the sample; DFB set in mid-p1
        k_now = max([k for k in range(len(rises)) if rises[k] - T / 2 <= t] or [0])
        vin = 0.0
        for k in range(first, first + n):
            if falls[k - 1] - 150e-9 <= t < falls[k] - 150e-9 + 1e-12:
                vin = pattern[k - first][0]
        dfb = 0.0
        for k in range(first, first + n):
            if rises[k - 1] + dfb_delay <= t < rises[k] + dfb_delay:
                dfb = 1.2 * pattern[k - first][1]
        outp, outn = 0.6 + yv / 2, 0.6 - yv / 2
        if swap:
            outp, outn = outn, outp
        ready = logic(t, [rdy[0] + 0.3e-9], pdr)
        pd = logic(t, pdr, [t0])
        rows.append([t, clk, pd, ready, 0.6 + vin / 2, 0.6 - vin / 2, 0.9, 0.3, dfb, outp, outn])
    write(path, ["time", "clk", "pd", "ready", "inp", "inn", "vrefp", "vrefn", "dfb", "outp", "outn"], rows)
    return pattern


def test_function_ideal_is_near_zero(tmp_path):
    p = tmp_path / "f.dat"
    integrator_wave(p)
    f = figures.function_error(read_wrdata(p), 1)
    assert f["error_pct"] < 0.01
    assert f["steps"] == 6


def test_function_offset_gives_known_error(tmp_path):
    p = tmp_path / "f.dat"
    integrator_wave(p, y_offset=0.006)          # 6 mV of 0.6 V = 1 %
    f = figures.function_error(read_wrdata(p), 1)
    assert f["error_pct"] == pytest.approx(1.0, abs=0.02)


def test_function_gain_error_gives_known_error(tmp_path):
    p = tmp_path / "f.dat"
    pat = integrator_wave(p, gain=0.51)
    y, worst = 0.0, 0.0
    for vin, d in pat:
        y += 0.01 * (vin - (0.6 if d else -0.6))
        worst = max(worst, abs(y))
    f = figures.function_error(read_wrdata(p), 1)
    assert f["error_pct"] == pytest.approx(100 * worst / 0.6, rel=0.02)


@pytest.mark.parametrize("leak", [1.5e-3, -1.5e-3])
def test_function_error_accumulates(tmp_path, leak):
    # 1.5 mV per step in one direction: each step is only 0.25 % of 0.6 V off, but after the six
    # steps the output is 9 mV (1.5 %) from the ideal integrator, and that is what counts
    p = tmp_path / "f.dat"
    integrator_wave(p, leak=leak)
    f = figures.function_error(read_wrdata(p), 1)
    assert f["error_pct"] == pytest.approx(100 * 6 * 1.5e-3 / 0.6, abs=0.02)


def test_function_dfb_set_right_after_the_edge(tmp_path):
    # DFB moving 0.3 ns after the CLK edge that ends p2 is still read for the right phase
    p = tmp_path / "f.dat"
    integrator_wave(p, dfb_delay=0.3e-9)
    assert figures.function_error(read_wrdata(p), 1)["error_pct"] < 0.01


def test_function_swapped_outputs_fail_the_row(tmp_path):
    p = tmp_path / "f.dat"
    integrator_wave(p, swap=True)
    assert figures.function_error(read_wrdata(p), 1)["error_pct"] > 50


def test_function_wrong_burst_count_fails(tmp_path):
    p = tmp_path / "f.dat"
    integrator_wave(p)
    with pytest.raises(WaveError, match="READY rose 1 times"):
        figures.function_error(read_wrdata(p), 2)


def test_function_missing_vector_fails(tmp_path):
    p = tmp_path / "f.dat"
    write(p, ["time", "clk"], [[0, 0], [1e-9, 1.2], [2e-9, 0]])
    with pytest.raises(WaveError, match="not in waveform"):
        figures.function_error(read_wrdata(p), 1)

# ---------------------------------------------------------------- settle

def settle_wave(path, tau_up, tau_down, up_first=True, end_kick=0.0):
    """Two stretched (1 us) integrate phases, each an exponential step of 0.6 V; end_kick (V) is
    added in the last 3 ns before p2d falls (the OTA-side switch opening first)."""
    t_a, t_b = 200e-9, 1400e-9
    ts = times(2700e-9, 0.25e-9)
    steps = [(t_a, 0.6, tau_up), (t_b, -0.6, tau_down)] if up_first else \
            [(t_a, -0.6, tau_down), (t_b, 0.6, tau_up)]
    rows = []
    for t in ts:
        y = -0.3 if up_first else 0.3
        for t0, s, tau in steps:
            if t >= t0:
                y += s * (1 - math.exp(-(t - t0) / tau))
        p2d = logic(t, [t_a - 0.5e-9, t_b - 0.5e-9], [t_a + 1e-6, t_b + 1e-6])
        if any(t0 + 1e-6 - 5e-9 <= t < t0 + 1e-6 for t0 in (t_a, t_b)):
            y += end_kick
        # CLK: low through each stretched p2 from 10 ns before p2d rises, rising 6 ns before p2d falls
        clk = logic(t, [t_a + 1e-6 - 6e-9, t_b + 1e-6 - 6e-9], [t_a - 10e-9, t_b - 10e-9])
        rows.append([t, p2d, clk, 0.6 + y / 2, 0.6 - y / 2])
    write(path, ["time", "p2d", "clk", "outp", "outn"], rows)


@pytest.mark.parametrize("up_first", [True, False])
def test_settle_known_tau_and_worst_of_both(tmp_path, up_first):
    p = tmp_path / "s.dat"
    settle_wave(p, tau_up=10e-9, tau_down=20e-9, up_first=up_first)
    f = figures.settle(read_wrdata(p))
    # slower direction: tau = 20 ns; error at 100 ns = exp(-5) (t0 is 0.5 ns before the edge)
    assert f["error_pct"] == pytest.approx(100 * math.exp(-100 / 20), rel=0.05)
    assert f["t_settle_ns"] == pytest.approx(20 * math.log(1000), rel=0.03)
    assert f["error_up_pct"] < f["error_down_pct"]


@pytest.mark.parametrize("kick", [2e-3, -2e-3])
def test_settle_ignores_the_kick_after_the_phase(tmp_path, kick):
    # a 2 mV kick (0.33 % of the step) after the CLK edge that ends p2 is not settling error
    p = tmp_path / "s.dat"
    settle_wave(p, tau_up=10e-9, tau_down=12e-9, end_kick=kick)
    f = figures.settle(read_wrdata(p))
    assert f["error_pct"] == pytest.approx(100 * math.exp(-100 / 12), rel=0.05)
    assert f["step_up_v"] == pytest.approx(0.6, rel=1e-3)
    assert f["step_down_v"] == pytest.approx(-0.6, rel=1e-3)


def test_settle_needs_both_directions(tmp_path):
    p = tmp_path / "s.dat"
    ts = times(1500e-9, 0.5e-9)
    rows = [[t, logic(t, [200e-9], [1200e-9]), logic(t, [1190e-9], [190e-9]),
             0.6 + (0.3 if t > 210e-9 else -0.3) / 2, 0.6 - (0.3 if t > 210e-9 else -0.3) / 2] for t in ts]
    write(p, ["time", "p2d", "clk", "outp", "outn"], rows)
    with pytest.raises(WaveError, match="need one up and one down"):
        figures.settle(read_wrdata(p))

# ---------------------------------------------------------------- step

def second_order(t, zeta, wn=2 * math.pi * 50e6):
    """Unit step response of a second-order loop with damping zeta."""
    if t <= 0:
        return 0.0
    wd = wn * math.sqrt(1 - zeta ** 2)
    return 1 - math.exp(-zeta * wn * t) / math.sqrt(1 - zeta ** 2) * math.sin(wd * t + math.acos(zeta))


def step_wave(path, zeta_up, zeta_down, size=0.02, up_first=True, kick=0.0):
    """Two stretched (0.6 us) integrate phases, each a second-order step of `size` (V); kick (a
    share of the step) is a feedthrough against the step in its first 2 ns."""
    t_a, t_b = 200e-9, 1000e-9
    ts = times(1800e-9, 0.1e-9)
    steps = [(t_a, size, zeta_up), (t_b, -size, zeta_down)] if up_first else \
            [(t_a, -size, zeta_down), (t_b, size, zeta_up)]
    rows = []
    for t in ts:
        y = 0.0
        for t0, s, z in steps:
            y += s * second_order(t - t0, z)
            if t0 <= t < t0 + 2e-9:
                y -= s * kick * math.sin(math.pi * (t - t0) / 2e-9)
        p2d = logic(t, [t_a - 0.5e-9, t_b - 0.5e-9], [t_a + 0.6e-6, t_b + 0.6e-6])
        clk = logic(t, [t_a + 0.6e-6 - 6e-9, t_b + 0.6e-6 - 6e-9], [t_a - 10e-9, t_b - 10e-9])
        rows.append([t, p2d, clk, 0.6 + y / 2, 0.6 - y / 2])
    write(path, ["time", "p2d", "clk", "outp", "outn"], rows)


def test_pm_from_overshoot_known_values():
    assert figures.pm_from_overshoot(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(51.83, abs=0.05)
    assert figures.pm_from_overshoot(0.0) == pytest.approx(76.35, abs=0.05)
    with pytest.raises(WaveError):
        figures.pm_from_overshoot(-0.01)


@pytest.mark.parametrize("up_first", [True, False])
def test_step_known_overshoot_and_worst_of_both(tmp_path, up_first):
    # zeta 0.5: overshoot 16.3 %, lobes 16.3, 2.7, 0.43, 0.07 % (3 beyond 0.1 %), 51.8 deg;
    # zeta 0.7: 4.6 %, 0.21 %, 0.01 % (2), 65.2 deg
    p = tmp_path / "s.dat"
    step_wave(p, zeta_up=0.7, zeta_down=0.5, up_first=up_first, kick=0.4)
    f = figures.step(read_wrdata(p))
    assert f["overshoot_pct"] == pytest.approx(16.30, rel=0.02)
    assert f["overshoot_up_pct"] == pytest.approx(4.60, rel=0.03)
    assert f["pm_step_deg"] == pytest.approx(51.8, abs=0.3)
    assert f["pm_step_up_deg"] == pytest.approx(65.2, abs=0.3)
    assert f["ring_count_down"] == 3 and f["ring_count_up"] == 2 and f["ring_count"] == 3
    assert f["ring_ratio_down"] == pytest.approx(0.163, rel=0.05)
    assert f["step_up_mv"] == pytest.approx(20, rel=1e-3)
    assert f["step_down_mv"] == pytest.approx(-20, rel=1e-3)


def test_step_without_overshoot(tmp_path):
    p = tmp_path / "s.dat"
    step_wave(p, zeta_up=0.999, zeta_down=0.999)
    f = figures.step(read_wrdata(p))
    assert f["overshoot_pct"] < 0.01
    assert f["ring_count"] == 0 and f["ring_ratio"] == 0
    assert f["pm_step_deg"] > 75


def test_step_refuses_a_large_step(tmp_path):
    p = tmp_path / "s.dat"
    step_wave(p, zeta_up=0.7, zeta_down=0.7, size=0.6)
    with pytest.raises(WaveError, match="not a small step"):
        figures.step(read_wrdata(p))


def test_step_needs_both_directions_and_its_vectors(tmp_path):
    p = tmp_path / "s.dat"
    ts = times(1000e-9, 0.2e-9)
    rows = [[t, logic(t, [200e-9], [800e-9]), logic(t, [790e-9], [190e-9]),
             0.6 + 0.01 * second_order(t - 200e-9, 0.6), 0.6 - 0.01 * second_order(t - 200e-9, 0.6)] for t in ts]
    write(p, ["time", "p2d", "clk", "outp", "outn"], rows)
    with pytest.raises(WaveError, match="need one up and one down"):
        figures.step(read_wrdata(p))
    write(p, ["time", "p2d", "clk", "outp"], [r[:4] for r in rows])
    with pytest.raises(WaveError, match="not in waveform"):
        figures.step(read_wrdata(p))


# ---------------------------------------------------------------- wakeup

def wakeup_wave(path, first_good, ready_at=6, suffix="", ready_delay=0.3e-9):
    """PD falls at 100 ns; alternating steps of +-0.15 V from the 6th rising edge on; steps
    before `first_good` carry a 1 mV error (0.67 %), later ones are exact; READY rises on the
    rising edge `ready_at`."""
    t_pd = 100e-9
    rises = [t_pd + 50e-9 + k * T for k in range(24)]
    falls = [r + T / 2 for r in rises]
    ys, y = {}, 0.0
    for k in range(6, 24):
        s = 0.15 if k % 2 == 0 else -0.15
        y += s + (0.001 if k < first_good else 0.0)
        ys[k] = y
    rows = []
    for t in times(rises[-1] + 20e-9):
        done = [k for k in ys if falls[k - 1] + 10e-9 <= t]
        yv = ys[max(done)] if done else 0.0
        rows.append([t, logic(t, rises, falls), logic(t, [], [t_pd]), 0.6 + yv / 2, 0.6 - yv / 2,
                     logic(t, [rises[ready_at] + ready_delay], [])])
    write(path, ["time", "clk", "pd", "outp" + suffix, "outn" + suffix, "ready" + suffix], rows)
    return rises


@pytest.mark.parametrize("first_good", [8, 11])
def test_wakeup_first_settled_step(tmp_path, first_good):
    p = tmp_path / "w.dat"
    rises = wakeup_wave(p, first_good)
    f = figures.wakeup(read_wrdata(p))
    assert f["t_ns"] == pytest.approx((rises[first_good] - 100e-9) * 1e9, abs=2)
    assert f["step_ss_v"] == pytest.approx(0.15, rel=1e-3)
    # READY on edge 6, before the steps are good: the 1 mV error shows, 0.67 % of 0.15 V
    assert f["ready_err_pct"] == pytest.approx(100 * 0.001 / 0.15, rel=0.02)


@pytest.mark.parametrize("ready_at,err", [(8, 0.0), (7, 100 * 0.001 / 0.15), (10, 0.0)])
def test_wakeup_judges_steps_from_ready_on(tmp_path, ready_at, err):
    # steps good from edge 8: READY on 7 takes the bad step ending there as valid
    p = tmp_path / "w.dat"
    wakeup_wave(p, 8, ready_at)
    f = figures.wakeup(read_wrdata(p))
    assert f["ready_err_pct"] == pytest.approx(err, abs=0.01)


def test_wakeup_ready_off_edge_fails(tmp_path):
    p = tmp_path / "w.dat"
    wakeup_wave(p, 8, ready_at=6, ready_delay=60e-9)
    with pytest.raises(WaveError):
        figures.wakeup(read_wrdata(p))


def test_wakeup_worst_of_two_circuits(tmp_path):
    # two circuits: "_a" good from edge 8, "_b" from edge 11; the worst (later) is printed
    pa, pb = tmp_path / "a.dat", tmp_path / "b.dat"
    rises = wakeup_wave(pa, 8, suffix="_a")
    wakeup_wave(pb, 11, suffix="_b")
    la, lb = open(pa).read().splitlines(), open(pb).read().splitlines()
    merged = [a + " " + " ".join(b.split()[3:]) for a, b in zip(la, lb)]
    pm = tmp_path / "m.dat"
    pm.write_text("\n".join(merged) + "\n")
    for order in ("_a,_b", "_b,_a"):
        f = figures._worst_of(read_wrdata(pm), figures.wakeup, order)
        assert f["t_ns"] == pytest.approx((rises[11] - 100e-9) * 1e9, abs=2)
        assert f["t_ns_a"] == pytest.approx((rises[8] - 100e-9) * 1e9, abs=2)

# ---------------------------------------------------------------- startup

T_PD = 1e-6
SU_RISES = [T_PD + 50e-9 + k * T for k in range(40)]
SU_RST = SU_RISES[3] + 0.3e-9          # rst falls on the 4th CLK rising edge, as from the flop


def startup_wave(path, cur, cm, rst_fall=SU_RST, cols=("time", "clk", "pd", "rst", "iota", "outp", "outn")):
    """PD falls at 1 us, CLK runs from 50 ns later, rst falls at rst_fall (None: never); cur(t)
    and cm(t) give the OTA current and the output common mode (the outputs 50 mV apart)."""
    falls = [r + T / 2 for r in SU_RISES]
    rows = []
    for t in times(SU_RISES[-1] + 10e-9, 1e-9):
        c = cm(t)
        vals = {"time": t, "clk": logic(t, SU_RISES, falls), "pd": logic(t, [], [T_PD]),
                "rst": 1.2 if rst_fall is None or t < rst_fall else logic(t, [], [rst_fall]),
                "iota": cur(t), "outp": c + 0.025, "outn": c - 0.025}
        rows.append([vals[k] for k in cols])
    write(path, list(cols), rows)


def ramp(t_end, top):
    return lambda t: top * min(1.0, max(0.0, (t - T_PD) / (t_end - T_PD)))


@pytest.mark.parametrize("t_i,t_cm,expect_us", [(3e-6, 2e-6, 1.925), (2.5e-6, 4e-6, 3.0)])
def test_startup_takes_the_later_of_current_and_cm(tmp_path, t_i, t_cm, expect_us):
    # current ramps to 60 uA by t_i, CM to 0.6 V by t_cm: the one-period mean of a ramp is its
    # value half a period earlier, so the current is within 10 % from 0.9 of its ramp plus half a
    # period, the CM within 25 mV from 0.575 / 0.6 of its ramp plus half a period
    p = tmp_path / "s.dat"
    startup_wave(p, ramp(t_i, 60e-6), ramp(t_cm, 0.6))
    f = figures.startup(read_wrdata(p))
    assert f["t_us"] == pytest.approx(expect_us, abs=0.002)
    assert f["i_ota_ua"] == pytest.approx(60, rel=1e-3)
    assert f["t_rst_us"] == pytest.approx((SU_RST - T_PD) * 1e6, abs=0.002)


def test_startup_current_settling_mid_cycle(tmp_path):
    # 60 uA from 100 ns into a cycle, with a +-20 uA ripple of zero mean after each CLK rising
    # edge: the one-period mean reaches 54 uA 0.9 periods later, whatever the ripple does
    t_s = SU_RISES[10] + 100e-9

    def cur(t):
        if t < t_s:
            return 0.0
        ph = min(t - r for r in SU_RISES if r <= t)     # time since the last CLK rising edge
        return 60e-6 + (20e-6 if ph < 10e-9 else (-20e-6 if ph < 20e-9 else 0.0))
    p = tmp_path / "s.dat"
    startup_wave(p, cur, lambda t: 0.6)
    f = figures.startup(read_wrdata(p))
    assert f["t_us"] == pytest.approx((t_s + 0.9 * T - T_PD) * 1e6, abs=0.004)


def test_startup_counts_a_cm_excursion_after_rst_falls(tmp_path):
    # the current is settled early; right after rst falls the CM jumps 60 mV and decays with
    # 100 ns. Its mean from rst's fall, 60 mV x 100 ns x (1 - exp(-x / 100 ns)) / x, is within
    # 25 mV from x = 212 ns (the window grows from rst's fall over the first period)
    def cm(t):
        return 0.6 + (0.06 * math.exp(-(t - SU_RST) / 100e-9) if t >= SU_RST else 0.0)
    lo, hi = 1e-9, 250e-9
    for _ in range(60):
        x = (lo + hi) / 2
        lo, hi = (x, hi) if 0.06 * 100e-9 * (1 - math.exp(-x / 100e-9)) / x > 0.025 else (lo, x)
    p = tmp_path / "s.dat"
    startup_wave(p, ramp(1.2e-6, 60e-6), cm)
    f = figures.startup(read_wrdata(p))
    assert hi == pytest.approx(212e-9, abs=2e-9)
    assert f["t_us"] == pytest.approx((SU_RST + hi - T_PD) * 1e6, abs=0.002)
    assert f["cm_peak_mv"] == pytest.approx(60, rel=0.02)


def test_startup_switching_spikes_average_out(tmp_path):
    # a 40 mV spike for 2 ns after every CLK rising edge (0.3 mV over a period) after rst falls:
    # printed as cm_peak_mv, not a CM error; the figure is rst's fall
    def cm(t):
        ph = min(t - r for r in SU_RISES if r <= t) if t >= SU_RISES[0] else 1.0
        return 0.64 if t > SU_RST + 1e-9 and ph < 2e-9 else 0.6
    p = tmp_path / "s.dat"
    startup_wave(p, ramp(1.1e-6, 60e-6), cm)
    f = figures.startup(read_wrdata(p))
    assert f["t_us"] == pytest.approx((SU_RST - T_PD) * 1e6, abs=0.003)
    assert f["cm_peak_mv"] == pytest.approx(40, rel=1e-3)


def test_startup_never_ends_before_rst_falls(tmp_path):
    # the current settled within 0.2 us and the CM is off while rst ties the outputs (not judged),
    # exact after: the figure is rst's fall
    p = tmp_path / "s.dat"
    startup_wave(p, ramp(1.1e-6, 60e-6), lambda t: 0.3 if t < SU_RST else 0.6)
    f = figures.startup(read_wrdata(p))
    assert f["t_us"] == pytest.approx((SU_RST - T_PD) * 1e6, abs=0.002)


def test_startup_without_rst_fails(tmp_path):
    p = tmp_path / "s.dat"
    startup_wave(p, ramp(2e-6, 60e-6), lambda t: 0.6, cols=("time", "clk", "pd", "iota", "outp", "outn"))
    with pytest.raises(WaveError, match="not in waveform"):
        figures.startup(read_wrdata(p))


def test_startup_rst_never_falling_fails(tmp_path):
    p = tmp_path / "s.dat"
    startup_wave(p, ramp(2e-6, 60e-6), lambda t: 0.6, rst_fall=None)
    with pytest.raises(WaveError):
        figures.startup(read_wrdata(p))


@pytest.mark.parametrize("level", [0.0, -60e-6])
def test_startup_dead_or_negative_current_fails(tmp_path, level):
    # a dead OTA, or the supply pin's current read without its sign flip
    p = tmp_path / "s.dat"
    startup_wave(p, lambda t: level, lambda t: 0.6)
    with pytest.raises(WaveError, match="never started"):
        figures.startup(read_wrdata(p))


@pytest.mark.parametrize("bench", ["settle", "step"])
def test_cli_prints_figures_and_fails_on_garbage(tmp_path, capsys, bench):
    p = tmp_path / "g.dat"
    p.write_text("time a\n0 1\n1 nope\n2 2\n")
    assert figures.main([bench, str(p)]) == 1
    assert "measurement failed" in capsys.readouterr().out

# ---------------------------------------------------------------- overload

def overload_wave(path, post, pre=(-0.3, 0.3, 0.3), held=8, rail=1.15, i_pre=115e-6,
                  i_post=115e-6, sign=1, cols=("time", "clk", "ovl", "outp", "outn", "iota")):
    """PD falls at 200 ns; 3 reset cycles, then one integrate phase per cycle: the pre steps,
    `held` phases with ovl high that run y towards `rail`, then the post steps. Each step moves y
    in the first 10 ns of its p2. ovl for a phase stands from 65 ns before the CLK rising edge
    that starts its cycle. The OTA current is i_pre up to the first held integrate phase, 80 uA
    from there to the first integrate phase after the overload, i_post from then on. sign = -1 mirrors y (an overload towards the other
    rail)."""
    rises = [300e-9 + k * T for k in range(3 + len(pre) + held + len(post) + 1)]
    falls = [r + T / 2 for r in rises[:-1]]
    steps, y = [0.0] * 3 + list(pre), sum(pre)
    for k in range(held):                       # geometrically into the rail
        steps.append(0.4 * (rail - y))
        y += steps[-1]
    steps += list(post)
    first_held, first_post = 3 + len(pre), 3 + len(pre) + held
    rows = []
    for t in times(rises[-1] + 5e-9, 0.5e-9):
        yv = sign * sum(s * min(1.0, (t - f) / 10e-9) for s, f in zip(steps, falls) if t >= f)
        i = i_pre if t < falls[first_held] else (80e-6 if t < falls[first_post] else i_post)
        vals = {"time": t, "clk": logic(t, rises, falls),
                "ovl": logic(t, [rises[first_held] - 65e-9], [rises[first_post] - 65e-9]),
                "outp": 0.6 + yv / 2, "outn": 0.6 - yv / 2, "iota": i}
        rows.append([vals[c] for c in cols])
    write(path, list(cols), rows)


# after the overload: unwinding from the rail, then the quantiser's limit cycle; the reference
# steps are the last of each sign: +0.2991 and -0.2989 V
RECOVER = [-0.0129, -0.0734, -0.2593, -0.2952, -0.2986, -0.2988, 0.2991, -0.2989, 0.2991]


@pytest.mark.parametrize("sign", [1, -1])
def test_overload_known_errors(tmp_path, sign):
    p = tmp_path / "o.dat"
    overload_wave(p, RECOVER, sign=sign)
    f = figures.overload(read_wrdata(p))
    # from the 3rd phase after the overload on, -0.2593 against -0.2989 is the worst
    assert f["step_err_pct"] == pytest.approx(100 * (0.2989 - 0.2593) / 0.2989, rel=1e-3)
    # the 4th phase misses 0.1 % by 1.2 %, the 5th (-0.2986) by 0.1004 %, the 6th on meet it
    assert f["recovery_phases"] == 5
    # y ends the overload at 1.136 V: the 6th phase is the first to start within +-0.3 V (at 0.196 V), and
    # -0.2988 is 0.033 % off
    assert f["in_range_phase"] == 6
    assert f["in_range_err_pct"] == pytest.approx(100 * 0.0001 / 0.2989, rel=1e-3)
    assert f["held_phases"] == 8
    up, down = (0.2991, -0.2989) if sign > 0 else (0.2989, -0.2991)
    assert f["step_up_v"] == pytest.approx(up, abs=1e-6)
    assert f["step_down_v"] == pytest.approx(down, abs=1e-6)
    # the last two steps before the overload: +0.3 against +0.2991 (0.301 %)
    assert f["pre_dev_pct"] == pytest.approx(100 * 0.0009 / 0.2991, rel=1e-3)


@pytest.mark.parametrize("errs", [(0.05, 0.2), (0.2, 0.05)])
def test_overload_worst_of_both_orders(tmp_path, errs):
    # the 1st and 2nd phases after the overload (33 % short) are not judged; the 3rd and 4th are
    # 0.05 % and 0.2 % short of the falling reference, in both orders
    a, b = (-0.2989 * (1 - e / 100) for e in errs)
    p = tmp_path / "o.dat"
    overload_wave(p, [-0.2, -0.2, a, b, -0.2989, 0.2991, -0.2989, 0.2991])
    f = figures.overload(read_wrdata(p))
    assert f["step_err_pct"] == pytest.approx(0.2, rel=1e-3)
    assert f["recovery_phases"] == (4 if errs[1] > 0.1 else 3)


def test_overload_rising_step_judged_against_rising_reference(tmp_path):
    # references +0.3000 and -0.2970 (1 % apart): a +0.3000 step is exact, not 1 % off; the
    # first two falling steps (-0.3000) are 1 % off the falling reference
    p = tmp_path / "o.dat"
    overload_wave(p, [-0.3, -0.3, -0.297, -0.297, 0.3, -0.297, 0.3, -0.297, 0.3])
    f = figures.overload(read_wrdata(p))
    assert f["step_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["recovery_phases"] == 2


@pytest.mark.parametrize("i_post", [126.5e-6, 103.5e-6])
def test_overload_current_known_answer(tmp_path, i_post):
    p = tmp_path / "o.dat"
    overload_wave(p, RECOVER, i_post=i_post)
    f = figures.overload(read_wrdata(p))
    assert f["i_dev_pct"] == pytest.approx(10.0, rel=1e-3)
    assert f["i_pre_ua"] == pytest.approx(115.0, rel=1e-4)
    assert f["i_post_ua"] == pytest.approx(i_post * 1e6, rel=1e-4)


def test_overload_current_of_wrong_sign_fails(tmp_path):
    # the supply pin's current read without its sign flip: negative, never a 0 % deviation
    p = tmp_path / "o.dat"
    overload_wave(p, RECOVER, i_pre=-115e-6, i_post=-115e-6)
    with pytest.raises(WaveError, match="OTA is off"):
        figures.overload(read_wrdata(p))


def test_overload_output_not_back_in_range_fails(tmp_path):
    # the output unwinds to 0.25 V and then swings 0.25 <-> 0.55 V: never back within +-0.3 V
    p = tmp_path / "o.dat"
    overload_wave(p, [-0.3, -0.3, -0.3, 0.3, -0.3, 0.3, -0.3, 0.3, -0.3])
    with pytest.raises(WaveError, match="not back within"):
        figures.overload(read_wrdata(p))


def test_overload_stuck_at_the_rail_fails(tmp_path):
    p = tmp_path / "o.dat"
    overload_wave(p, [-0.001] * 9)
    with pytest.raises(WaveError, match="no rising step"):
        figures.overload(read_wrdata(p))


@pytest.mark.parametrize("missing", ["ovl", "iota", "outn"])
def test_overload_missing_vector_fails(tmp_path, missing):
    p = tmp_path / "o.dat"
    cols = tuple(c for c in ("time", "clk", "ovl", "outp", "outn", "iota") if c != missing)
    overload_wave(p, RECOVER, cols=cols)
    with pytest.raises(WaveError, match="not in waveform"):
        figures.overload(read_wrdata(p))


def test_overload_without_held_phases_fails(tmp_path):
    p = tmp_path / "o.dat"
    overload_wave(p, RECOVER, held=0)
    with pytest.raises(WaveError):
        figures.overload(read_wrdata(p))
