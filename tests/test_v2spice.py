"""rtl/v2spice.py on the flow's synthesised netlist form (attributes, escaped names such as
\\sync_q[0] ): each cell's nodes in the kit's port order, the supplies last."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "rtl"))
import v2spice  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def kit():
    return v2spice.read_kit_cells(os.path.join(CASES, "kit_spice"))


def convert(name="synth.v"):
    with open(os.path.join(CASES, "flow_run", name)) as f:
        return v2spice.convert(f.read(), name, kit())


def test_ports_and_port_order():
    out = convert()
    assert out[0] == ".subckt wake_seq clk pd rst ready vddd vss"
    assert "X_08_ rst _00_ vddd vss sg13g2_inv_1" in out           # Y A, not A Y
    assert "Xrst__DFFE_PP1P_ _00_ clk sync_q_0_ _01_ vddd vss sg13g2_dfrbpq_1" in out
    assert "X_11_ _05_ vddd vss sg13g2_tiehi" in out
    assert out[-1] == ".ends wake_seq"


def test_unknown_cell_fails(tmp_path):
    with open(os.path.join(CASES, "flow_run", "synth.v")) as f:
        text = f.read().replace("sg13g2_inv_1 _09_", "sg13g2_inv_4 _09_")
    with pytest.raises(v2spice.NetlistError, match="sg13g2_inv_4"):
        v2spice.convert(text, "synth.v", kit())


def test_port_left_out_fails():
    with open(os.path.join(CASES, "flow_run", "synth.v")) as f:
        text = f.read().replace("    .RESET_B(_01_)\n  );\n  sg13g2_dfrbpq_1", "  );\n  sg13g2_dfrbpq_1", 1)
    with pytest.raises(v2spice.NetlistError, match="RESET_B"):
        v2spice.convert(text, "synth.v", kit())
