"""Tests of meas/ota_fit.py: the model's parameters recovered from synthetic bench files whose
transistor-like OTA has known parameters, and refused from missing or garbled files."""
import cmath
import math
import os
import re

import pytest

import ota_fit
from synth import write
from wavedata import WaveError, read_wrdata

HERE = os.path.dirname(__file__)

KNOWN = dict(gm=1.0e-3, ipeak=60e-6, knee=2.5, a0=800.0, vsw=0.6, nsw=4.0,
             p1=100e6, p2=250e6, c_own=120e-15, c_cmfb=290e-15, cin=25e-15)


def gm_of_f(f, k, p3=None):
    """Transconductance with two real poles (and a third where p3 is given)."""
    g = k["gm"] / ((1 + 1j * f / k["p1"]) * (1 + 1j * f / k["p2"]))
    return g / (1 + 1j * f / p3) if p3 else g


def real_poles(tnd, tnd2):
    """The two poles (Hz) of 1 + tnd s + tnd2^2 s^2, lower first, or None if they are complex."""
    disc = tnd * tnd - 4 * tnd2 * tnd2
    if disc < 0:
        return None
    root = math.sqrt(disc)
    return (1 / (math.pi * (tnd + root)), 1 / (math.pi * (tnd - root)) if tnd > root else math.inf)


def i_r(v_od, k):
    """The model's output-conductance current a side (model/ota.va)."""
    v_s = v_od / 2
    return k["gm"] / k["a0"] * v_s * (1 + abs(v_od / k["vsw"]) ** k["nsw"] / (k["nsw"] + 1))


def write_fit_dir(d, k=KNOWN, icm=3e-6, p3_level=None, p3=400e6, swap_sign=False):
    """The seven files of benches/ota_fit.sp for an OTA with parameters k. icm: a common-mode
    current in both outputs (it must cancel); p3_level: the end level ('p' or 'n') whose
    transconductance gets a third pole p3; swap_sign swaps the outputs (a sign slip)."""
    def sides(i_diff_half):
        a, b = i_diff_half + icm, -i_diff_half + icm
        return (b, a) if swap_sign else (a, b)

    vids = [-0.4 + 0.004 * n for n in range(201)]
    for lvl, vod in (("p", 0.3), ("n", -0.3)):
        rows = [[v, *sides(ota_fit.law(k["ipeak"], k["knee"], k["gm"], v) - i_r(vod, k))] for v in vids]
        write(os.path.join(d, f"slew_{lvl}.dat"), ["v-sweep", "iop", "ion"], rows)
    vods = [-0.5 + 0.01 * n for n in range(101)]
    for name, vid in (("rout_m", -1e-3), ("rout_p", 1e-3)):
        rows = [[v, *sides(0.5 * k["gm"] * vid - i_r(v, k))] for v in vods]
        write(os.path.join(d, f"{name}.dat"), ["v-sweep", "iop", "ion"], rows)
    freqs = [1e5 * 10 ** (n / 20) for n in range(87)]          # 100 kHz .. ~2 GHz
    for lvl in "pn":
        rows = []
        for f in freqs:
            g = gm_of_f(f, k, p3 if lvl == p3_level else None) * (-1 if swap_sign else 1)
            y = 1j * 2 * math.pi * f * k["cin"]
            rows.append([f, g.real, g.imag, y.real, y.imag])
        write(os.path.join(d, f"ac_in_{lvl}.dat"), ["frequency", "gr", "gi", "yr", "yi"], rows)
    rows = []
    for f in freqs:
        w = 2 * math.pi * f
        yc = 1.2e-6 + 1j * w * (k["c_own"] + k["c_cmfb"])      # a side's admittance
        ym = 1j * w * k["c_cmfb"]
        rows.append([f, -yc.real, -yc.imag, -ym.real, -ym.imag])
    write(os.path.join(d, "ac_out.dat"), ["frequency", "yr", "yi", "y2r", "y2i"], rows)




def test_known_parameters_are_recovered(tmp_path):
    write_fit_dir(tmp_path)
    p = ota_fit.fit(tmp_path)
    k = KNOWN
    assert p["gm"] == pytest.approx(k["gm"], rel=1e-3)
    assert p["ipeak"] == pytest.approx(k["ipeak"], rel=2e-3)
    assert p["knee"] == pytest.approx(k["knee"], abs=0.021)
    assert p["a0"] == pytest.approx(k["a0"], rel=1e-3)
    assert p["vsw"] == pytest.approx(k["vsw"], rel=1e-2)
    assert p["nsw"] == pytest.approx(k["nsw"], abs=0.051)
    assert real_poles(p["tnd"], p["tnd2"]) == pytest.approx((k["p1"], k["p2"]), rel=1e-3)
    assert p["cout"] == pytest.approx(k["c_own"], rel=1e-3)
    assert p["c_core"] == pytest.approx(k["c_own"] + k["c_cmfb"], rel=1e-3)
    assert p["cin"] == pytest.approx(k["cin"], rel=1e-3)
    assert p["fit_dev"] < 1e-5


def test_poles_move_with_the_transistors(tmp_path):
    # halving both poles halves both fitted ones (a slip of 2 pi between f and omega, or the
    # two poles swapped, would not)
    k2 = dict(KNOWN, p1=KNOWN["p1"] / 2, p2=KNOWN["p2"] / 2)
    write_fit_dir(tmp_path, k2)
    p = ota_fit.fit(tmp_path)
    assert p["tnd"] == pytest.approx((1 / k2["p1"] + 1 / k2["p2"]) / (2 * math.pi), rel=1e-3)
    assert p["tnd2"] == pytest.approx(1 / (2 * math.pi * math.sqrt(k2["p1"] * k2["p2"])), rel=1e-3)
    assert real_poles(p["tnd"], p["tnd2"]) == pytest.approx((k2["p1"], k2["p2"]), rel=1e-3)


@pytest.mark.parametrize("level", ["p", "n"])
def test_worst_fit_deviation_whichever_level_has_it(tmp_path, level):
    # a third pole at one end level only: the two-pole fit's deviation is that level's, the
    # pole is the mean of both levels' (neither order may hide the worse)
    write_fit_dir(tmp_path, p3_level=level)
    p = ota_fit.fit(tmp_path)
    assert p["fit_dev"] > 0.005
    write_fit_dir(tmp_path, p3_level="n" if level == "p" else "p")
    q = ota_fit.fit(tmp_path)
    assert q["fit_dev"] == pytest.approx(p["fit_dev"], rel=1e-6)
    assert q["tnd"] == pytest.approx(p["tnd"], rel=1e-6)
    assert q["tnd2"] == pytest.approx(p["tnd2"], rel=1e-6)


def test_law_is_the_model_s(tmp_path):
    # the fitted law and the Verilog-A's agree: slope gm/2 at 0, ipeak far out, odd
    k = KNOWN
    assert ota_fit.law(k["ipeak"], 2.5, k["gm"], 1e-6) == pytest.approx(0.5 * k["gm"] * 1e-6, rel=1e-4)
    assert ota_fit.law(k["ipeak"], 2.5, k["gm"], 10.0) == pytest.approx(k["ipeak"], rel=1e-3)
    assert ota_fit.law(k["ipeak"], 2.5, k["gm"], -0.1) == -ota_fit.law(k["ipeak"], 2.5, k["gm"], 0.1)
    va = open(os.path.join(HERE, "..", "model", "ota.va")).read()
    assert "ipeak * x / pow(1 + pow(abs(x), knee), 1 / knee)" in va
    assert "x = 0.5 * gm * vid / ipeak" in va


def test_model_card_names_every_parameter_of_the_module():
    va = open(os.path.join(HERE, "..", "model", "ota.va")).read()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", va))
    assert set(ota_fit.MODEL_PARAMS) <= declared
    p = {k: 1.5 for k in ota_fit.MODEL_PARAMS}
    card = ota_fit.model_card(p)
    assert card.startswith(".model ota_fit ota_va ")
    for k in ota_fit.MODEL_PARAMS:
        assert f" {k}=1.5" in card


def test_sign_slip_fails(tmp_path):
    write_fit_dir(tmp_path, swap_sign=True)
    with pytest.raises(WaveError, match="not a positive real"):
        ota_fit.fit(tmp_path)


def test_law_against_the_input_fails(tmp_path):
    # an output current that does not follow the input's sign is no class-AB law
    write_fit_dir(tmp_path)
    for lvl in "pn":
        path = tmp_path / f"slew_{lvl}.dat"
        lines = path.read_text().splitlines()
        rows = [ln.split() for ln in lines[1:]]
        out = [lines[0]] + [" ".join([r[0], r[2], r[1]]) for r in rows]
        path.write_text("\n".join(out) + "\n")
    pts = ota_fit.law_points(*(read_wrdata(tmp_path / f"slew_{s}.dat", "v-sweep") for s in "pn"))
    with pytest.raises(WaveError, match="class-AB"):
        ota_fit.fit_law(pts, 1e-3)


def test_short_sweeps_fail(tmp_path):
    write_fit_dir(tmp_path)
    path = tmp_path / "slew_p.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")          # ends near +0.2 V
    with pytest.raises(WaveError, match="law sweep"):
        ota_fit.fit(tmp_path)


@pytest.mark.parametrize("name", ["ac_out.dat", "ac_in_n.dat", "slew_p.dat", "rout_m.dat"])
def test_missing_file_fails(tmp_path, name):
    write_fit_dir(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(WaveError, match="cannot read"):
        ota_fit.fit(tmp_path)


def test_garbled_file_fails_and_main_says_so(tmp_path, capsys):
    write_fit_dir(tmp_path)
    path = tmp_path / "ac_out.dat"
    lines = path.read_text().splitlines()
    lines[5] = "1e6 nan? 2 3 4"
    path.write_text("\n".join(lines) + "\n")
    assert ota_fit.main([str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_main_prints_figures_and_writes_the_card(tmp_path, capsys):
    write_fit_dir(tmp_path)
    card = tmp_path / "card.model"
    assert ota_fit.main([str(tmp_path), "--model", str(card)]) == 0
    out = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    assert float(out["gm_ms"]) == pytest.approx(1.0, rel=1e-3)
    assert float(out["ipeak_ua"]) == pytest.approx(60.0, rel=2e-3)
    assert float(out["cout_ff"]) == pytest.approx(120.0, rel=1e-3)
    assert float(re.search(r" gm=(\S+)", card.read_text()).group(1)) == pytest.approx(1e-3, rel=1e-3)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ota_fit.main([]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_capacitance_that_is_not_one_fails(tmp_path):
    # the core's outputs reading no more than its CMFB's: no capacitance of the OTA's own
    write_fit_dir(tmp_path, dict(KNOWN, c_own=-10e-15))
    with pytest.raises(WaveError, match="no more than its CMFB"):
        ota_fit.fit(tmp_path)


def test_complex_poles_are_carried():
    # a resonance at 80 MHz with Q = 2: no real poles, and the fit still gives its terms
    f = [1e5 * 10 ** (n / 20) for n in range(87)]
    g = [1e-3 / (1 + 1j * x / (2 * 80e6) - (x / 80e6) ** 2) for x in f]
    (tnd, tnd2), _, resid = ota_fit.fit_poles([(f, g, g)], 1e-3)
    assert tnd == pytest.approx(1 / (2 * math.pi * 2 * 80e6), rel=1e-3)
    assert tnd2 == pytest.approx(1 / (2 * math.pi * 80e6), rel=1e-3)
    assert real_poles(tnd, tnd2) is None
    assert resid < 1e-5


def test_phase_of_a_lead_fails():
    f = [1e5 * 10 ** (n / 20) for n in range(87)]
    g = [1e-3 * (1 + 1j * x / 50e6) for x in f]            # a zero, no pole
    with pytest.raises(WaveError, match="no lagging poles"):
        ota_fit.fit_poles([(f, g, g)], 1e-3)
    assert cmath.phase(g[-1]) > 0
