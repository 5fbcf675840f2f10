"""layout/merge_fingers.py: fingers in parallel become one instance with m and averaged areas."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers as mf  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def merged():
    with open(CASE) as fh:
        return mf.merge(fh.read().split("\n"))


def params(line):
    return dict(p.split("=", 1) for p in line.split()[6:])


def test_three_fingers_one_instance():
    out, n_in, n_out = merged()
    assert (n_in, n_out) == (4, 2)
    x0 = [l for l in out if l.startswith("X0 ")][0]
    p = params(x0)
    assert p["m"] == "3"
    # X1 is drawn the other way round: its ad (0.38p) joins the first finger's as
    assert mf.si(p["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) / 3 * 1e-12)
    assert mf.si(p["as"]) == pytest.approx((0.68 + 0.38 + 0.68) / 3 * 1e-12)
    assert mf.si(p["ps"]) == pytest.approx((4.68 + 2.38 + 4.68) / 3 * 1e-6)
    assert x0.split()[1:5] == ["d", "g", "s", "vdda"]


def test_other_gate_kept_and_rest_passed_through():
    out, _, _ = merged()
    x3 = [l for l in out if l.startswith("X3 ")][0]
    assert "m=" not in x3
    assert not any(l.startswith(("X1 ", "X2 ")) for l in out)
    assert "X4 d vss cap_cmim l=9.9u w=9.9u" in out
    assert "Cw0 d g 1.5e-15" in out


def test_garbled_line_fails():
    lines = [".subckt dut d g s vdda", "X0 d g s vdda sg13_lv_pmos w=2u l=0.3u", ".ends"]
    with pytest.raises(mf.NetlistError):
        mf.merge(lines)  # no areas
    with pytest.raises(mf.NetlistError):
        mf.merge([".subckt dut a", "Cw0 a 0 1f", ".ends"])  # no MOS at all
    with pytest.raises(mf.NetlistError):
        mf.merge([".subckt dut d g s b", "X0 d g s b sg13_lv_nmos ad=x as=1p pd=1u ps=1u w=1u l=1u"])


def test_missing_file_fails(tmp_path):
    assert mf.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1


def test_resistor_and_mim_lines_passed_through():
    lines = [".subckt dut a b vss",
             "X0 a g vss vss sg13_lv_nmos ad=0.1p as=0.1p pd=1u ps=1u w=0.5u l=0.13u",
             "X1 a b vss rppd l=60u w=0.5u",
             "X2 b vss cap_cmim l=8.1u w=8.1u",
             ".ends"]
    out, n_in, n_out = mf.merge(lines)
    assert (n_in, n_out) == (1, 1)
    assert lines[2] in out and lines[3] in out
