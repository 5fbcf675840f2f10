"""Tests of meas/ota_model.py (the model bench's command) and of the one-step settling figure it
takes from meas/figures.py: deck preparation, the deviation, error detection."""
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


def one_step_wave(path, tau, up=True, second=False):
    """The model bench's record: p2d rises at 200 ns for 1 us; the step is 0.6 V (up or down)
    with time constant tau from there; the CLK edge that ends the phase at 1190 ns. second adds
    a second stretched phase stepping back."""
    import math
    ts = times(2800e-9 if second else 1500e-9, 0.5e-9)
    sgn = 1 if up else -1
    rises, falls = [200e-9], [1200e-9]
    if second:
        rises.append(1400e-9)
        falls.append(2400e-9)

    def y(t):
        v = -0.3 * sgn
        if t > 200e-9:
            v = -0.3 * sgn + 0.6 * sgn * (1 - math.exp(-(t - 200e-9) / tau))
        if second and t > 1400e-9:
            v = 0.3 * sgn - 0.6 * sgn * (1 - math.exp(-(t - 1400e-9) / tau))
        return v

    rows = [[t, logic(t, rises, falls), logic(t, [190e-9, 1190e-9, 2390e-9], [150e-9, 1250e-9]),
             0.6 + y(t) / 2, 0.6 - y(t) / 2] for t in ts]
    write(path, ["time", "p2d", "clk", "outp", "outn"], rows)


def test_one_rising_step_known_tau(tmp_path):
    import math
    p = tmp_path / "s.dat"
    one_step_wave(p, 8e-9)
    f = figures.settle(read_wrdata(p), ("up",))
    assert f["t_settle_ns"] == pytest.approx(8 * math.log(1000), rel=0.03)
    assert f["t_settle_up_ns"] == f["t_settle_ns"]
    assert f["step_up_v"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("up,second", [(False, False), (True, True)])
def test_one_rising_step_refuses_others(tmp_path, up, second):
    # a falling step alone, or a rising step followed by a second stretched phase, is not the
    # model bench's record
    p = tmp_path / "s.dat"
    one_step_wave(p, 8e-9, up=up, second=second)
    with pytest.raises(WaveError, match="need one up"):
        figures.settle(read_wrdata(p), ("up",))
