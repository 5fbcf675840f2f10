"""Tests of meas/ota_model.py (the model bench's command) and of the two-step settling figures it
takes from meas/figures.py: deck preparation, the deviations, error detection."""
import os

import pytest

import figures
import ota_model
from synth import logic, times, write
from wavedata import WaveError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("t_tr,t_mo", [(40.0, 44.0), (44.0, 40.0)])
def test_deviation_both_ways(t_tr, t_mo):
    # the model slower or faster: the deviation is over the transistors' time either way
    assert ota_model.deviation_pct(t_tr, t_mo) == pytest.approx(100 * 4.0 / t_tr)


@pytest.mark.parametrize("t_tr,t_mo", [(0.0, 40.0), (40.0, 0.0), (-1.0, 40.0)])
def test_deviation_of_no_time_fails(t_tr, t_mo):
    with pytest.raises(WaveError):
        ota_model.deviation_pct(t_tr, t_mo)


def test_core_swapped_replaces_the_one_core(tmp_path):
    out = ota_model.core_swapped(os.path.join(CASES, "blocks_one_core.inc"), tmp_path / "b.inc")
    text = open(out).read()
    assert "vcmfb vcmfb vcore vss core_va\n" in text
    assert text.count("core_va") == 1
    # nothing else changes: the other lines, and the cell name core in a comment
    src = open(os.path.join(CASES, "blocks_one_core.inc")).read()
    assert text.replace(" core_va", " core") == src


@pytest.mark.parametrize("case", ["blocks_no_core.inc", "blocks_two_cores.inc"])
def test_core_swapped_needs_exactly_one_core(tmp_path, case):
    with pytest.raises(ota_model.RunError, match="core instances"):
        ota_model.core_swapped(os.path.join(CASES, case), tmp_path / "b.inc")


def test_the_real_blocks_have_one_core(tmp_path):
    blocks = os.path.join(os.path.dirname(__file__), "..", "benches", "blocks.inc")
    text = open(ota_model.core_swapped(blocks, tmp_path / "b.inc")).read()
    assert text.count(" core_va") == 1


def test_deck_text_heads_and_absolute_includes(tmp_path):
    deck = tmp_path / "d.sp"
    (tmp_path / "a.inc").write_text("* a\n")
    swap = tmp_path / "swapped.inc"
    swap.write_text("* b's stand-in\n")
    deck.write_text("title line\n.include a.inc\nR1 a 0 1k\n.end\n")
    text = ota_model._deck_text(str(deck), "new title", ["/h/header.spice", "/h/cells.spice"],
                                {"b.inc": str(swap)})
    lines = text.splitlines()
    assert lines[0] == "new title"
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/h/cells.spice"']
    assert f'.include "{tmp_path / "a.inc"}"' in lines
    assert "title line" not in text
    deck.write_text("title\n.include b.inc\n.end\n")
    assert f'.include "{swap}"' in ota_model._deck_text(str(deck), "t", [], {"b.inc": str(swap)})


def test_deck_text_missing_include_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include nowhere.inc\n.end\n")
    with pytest.raises(ota_model.RunError, match="missing"):
        ota_model._deck_text(str(deck), "t", [])


@pytest.mark.parametrize("log,bad", [
    ("Circuit: x\nError: unknown subckt: xdut core_va\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", True),
    ("simulation(s) aborted\n", True),
    ("Error on line 12 or its substitute:\n", True),
    ("Circuit: x\nNo. of Data Rows : 20838\nNote: Simulation executed from .control section\n", False),
])
def test_ngspice_errors_are_seen(log, bad):
    assert bool(ota_model.ERRORS.search(log)) == bad


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for k in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    assert ota_model.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().out


def two_step_wave(path, tau_up, tau_down, steps=("up", "down")):
    """The model bench's record: a 0.6 V step in each stretched integrate phase (p2d high for
    1 us from 200 ns, and from 1400 ns), settling with tau_up and tau_down; the CLK edges that end
    the phases at 1190 and 2390 ns. steps names the stretched phases' directions in order."""
    import math
    ts = times(2800e-9, 0.5e-9)
    starts = [200e-9, 1400e-9][:len(steps)]
    y0 = -0.3 if steps[0] == "up" else 0.3

    def y(t):
        v = y0
        for start, d in zip(starts, steps):
            if t > start:
                sgn, tau = (1, tau_up) if d == "up" else (-1, tau_down)
                v = -0.3 * sgn + 0.6 * sgn * (1 - math.exp(-(t - start) / tau))
        return v

    rows = [[t, logic(t, starts, [s + 1000e-9 for s in starts]),
             logic(t, [190e-9, 1190e-9, 2390e-9], [150e-9, 1250e-9]),
             0.6 + y(t) / 2, 0.6 - y(t) / 2] for t in ts]
    write(path, ["time", "p2d", "clk", "outp", "outn"], rows)


@pytest.mark.parametrize("tau_up,tau_down", [(8e-9, 5e-9), (5e-9, 8e-9)])
def test_both_steps_known_tau(tmp_path, tau_up, tau_down):
    import math
    p = tmp_path / "s.dat"
    two_step_wave(p, tau_up, tau_down)
    f = figures.settle(read_wrdata(p))
    assert f["t_settle_up_ns"] == pytest.approx(tau_up * 1e9 * math.log(1000), rel=0.03)
    assert f["t_settle_down_ns"] == pytest.approx(tau_down * 1e9 * math.log(1000), rel=0.03)
    assert f["step_up_v"] == pytest.approx(0.6, rel=1e-3)
    assert f["step_down_v"] == pytest.approx(-0.6, rel=1e-3)


@pytest.mark.parametrize("worse", ["up", "down"])
def test_step_deviations_each_step_on_its_own(worse):
    # the model is 4 % off on one step and 12 % off on the other, in either order; the times
    # of the other step must not be mixed in (the worse transistor time is 50 ns either way)
    tr = {"t_settle_up_ns": 50.0, "t_settle_down_ns": 40.0}
    other = "down" if worse == "up" else "up"
    mo = {f"t_settle_{worse}_ns": tr[f"t_settle_{worse}_ns"] * 1.12,
          f"t_settle_{other}_ns": tr[f"t_settle_{other}_ns"] * 0.96}
    dev = ota_model.step_deviations(tr, mo)
    assert dev[worse] == pytest.approx(12.0)
    assert dev[other] == pytest.approx(4.0)
    assert max(dev.values()) == pytest.approx(12.0)


def test_step_deviations_need_both_steps():
    with pytest.raises(KeyError):
        ota_model.step_deviations({"t_settle_up_ns": 50.0}, {"t_settle_up_ns": 51.0,
                                                             "t_settle_down_ns": 40.0})


@pytest.mark.parametrize("steps", [("up",), ("down",), ("up", "up")])
def test_record_without_both_steps_fails(tmp_path, steps):
    # one step alone, or two the same way, is not the model bench's record
    p = tmp_path / "s.dat"
    two_step_wave(p, 8e-9, 8e-9, steps)
    with pytest.raises(WaveError):
        figures.settle(read_wrdata(p))
