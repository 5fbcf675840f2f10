"""layout/wire_loads.py: the top wiring's load on each net is the macro's less the blocks'."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import wire_loads as wl  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "wire_loads")
SCHEMATIC = os.path.join(CASES, "schematic.spice")
MACRO = os.path.join(CASES, "macro.spice")
BLOCK = os.path.join(CASES, "blk.spice")


def test_known_loads():
    ports, body, loads = wl.wired(SCHEMATIC, MACRO, {"blk": BLOCK})
    assert ports == ["in", "out", "vss"]
    # a: 12 + 2 (coupling to b) on the macro, less one's port y (3 fF) and two's port a (0.25 fF)
    assert loads["a"] == pytest.approx((12 + 2 - 3 - 0.25) * 1e-15)
    # b: 5.5 + 2 on the macro, less one's z (1 fF) and two's y (3 fF)
    assert loads["b"] == pytest.approx((5.5 + 2 - 1 - 3) * 1e-15)
    # in: 0.5 fF on the macro and 0.25 fF in block one: the rest is top wiring
    assert loads["in"] == pytest.approx(0.25e-15)
    assert loads["out"] == 0.0
    assert "vss" not in loads


def test_without_blocks_every_net_keeps_the_macro_figure():
    loads = wl.wired(SCHEMATIC, MACRO, {})[2]
    assert loads["a"] == pytest.approx(14e-15)
    assert loads["b"] == pytest.approx(7.5e-15)


def test_values_read_with_their_units():
    assert wl.value("12f") == pytest.approx(12e-15)
    assert wl.value("1.5p") == pytest.approx(1.5e-12)
    assert wl.value("3.55299e-15") == pytest.approx(3.55299e-15)
    with pytest.raises(ValueError):
        wl.value("12 fF")


def test_output_differs_by_capacitors_alone(tmp_path):
    out = tmp_path / "wired.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "wire_loads.py"), SCHEMATIC, MACRO,
                    "--block", f"blk={BLOCK}", "-o", str(out)], check=True, capture_output=True)
    ports, body = wl.subckt(str(out), "integrator")
    _, schematic_body = wl.subckt(SCHEMATIC, "integrator")
    assert [line for line in body if not line.upper().startswith("C")] == schematic_body
    assert all(line.split()[2] == "vss" for line in body if line.upper().startswith("C"))


def test_the_project_netlists_differ_by_capacitors_alone():
    wired = os.path.join(ROOT, "build", "layout", "integrator_wired.spice")
    ports, body = wl.subckt(wired, "integrator")
    schematic_ports, schematic_body = wl.subckt(os.path.join(ROOT, "ip", "integrator.spice"), "integrator")
    assert ports == schematic_ports
    assert [line for line in body if not line.upper().startswith("C")] == schematic_body
    assert any(line.upper().startswith("C") for line in body)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(OSError):
        wl.wired(str(tmp_path / "none.spice"), MACRO, {})
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt integrator in out vss\nC0 a vss twelve\n.ends integrator\n")
    with pytest.raises(ValueError):
        wl.wired(SCHEMATIC, str(garbled), {})
    other = tmp_path / "other.spice"
    other.write_text(".subckt integrator in vss\nC0 in vss 1f\n.ends integrator\n")
    with pytest.raises(ValueError):
        wl.wired(SCHEMATIC, str(other), {})
