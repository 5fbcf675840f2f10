"""rtl/v2spice.py on the flow's netlist forms (attributes, escaped names such as \\sync_q[0] ):
each cell's nodes in the kit's port order, the supplies last, cells without devices left out."""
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


ROUTED = """module wake_seq (clk, pd, ready, rst);
 input clk;
 input pd;
 output ready;
 output rst;
 wire net1;
 sg13g2_buf_1 input2 (.A(pd), .X(net1));
 sg13g2_inv_1 _09_ (.Y(rst), .A(net1));
 sg13g2_inv_1 _10_ (.Y(ready), .A(clk));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
"""


def test_fill_left_out_buffer_kept():
    out = v2spice.convert(ROUTED, "routed.v", kit())
    assert "Xinput2 net1 pd vddd vss sg13g2_buf_1" in out
    assert not any("fill" in line.lower() for line in out)
    assert len(out) == 5                                         # .subckt, three cells, .ends


def test_kit_devices_counted():
    cells = kit()
    assert cells["sg13g2_fill_1"].devices == 0
    assert cells["sg13g2_buf_1"].devices == 1


def test_port_order_kept_from_other_netlist():
    out = v2spice.convert(ROUTED, "routed.v", kit(), ports=["clk", "pd", "rst", "ready"])
    assert out[0] == ".subckt wake_seq clk pd rst ready vddd vss"
    assert v2spice.convert(ROUTED, "routed.v", kit())[0] == ".subckt wake_seq clk pd ready rst vddd vss"


def test_other_ports_fail():
    with pytest.raises(v2spice.NetlistError, match="order"):
        v2spice.convert(ROUTED, "routed.v", kit(), ports=["clk", "pd", "rst", "done"])


def test_main_with_ports_like(tmp_path):
    routed = tmp_path / "6_final.v"
    routed.write_text(ROUTED)
    out = tmp_path / "wake_seq.spice"
    synth = os.path.join(CASES, "flow_run", "synth.v")
    models = tmp_path / "cells.v"
    models.write_text("module sg13g2_inv_1 (Y, A);\noutput Y;\ninput A;\nendmodule\n")
    cells = ["--cells", os.path.join(CASES, "kit_spice"), "--models", str(models)]
    assert v2spice.main([str(routed), "--ports-like", synth, "-o", str(out)] + cells) == 0
    assert ".subckt wake_seq clk pd rst ready vddd vss" in out.read_text().splitlines()
    assert v2spice.main([str(routed), "--ports-like", str(tmp_path / "none.v"), "-o",
                         str(tmp_path / "x.spice")] + cells) == 1
    assert not (tmp_path / "x.spice").exists()


DUMMY_LOAD = ROUTED.replace(" sg13g2_fill_1", " sg13g2_inv_1 clkload0 (.A(net1));\n sg13g2_fill_1")


def test_output_left_out_gets_own_node():
    out = v2spice.convert(DUMMY_LOAD, "routed.v", kit(), outputs={"sg13g2_inv_1": {"Y"}})
    assert "Xclkload0 nc_clkload0_Y net1 vddd vss sg13g2_inv_1" in out
    with pytest.raises(v2spice.NetlistError, match="leaves port Y out"):
        v2spice.convert(DUMMY_LOAD, "routed.v", kit())


def test_input_left_out_fails():
    text = DUMMY_LOAD.replace("clkload0 (.A(net1))", "clkload0 (.Y(net9))").replace(
        " wire net1;", " wire net1;\n wire net9;")
    with pytest.raises(v2spice.NetlistError, match="leaves port A out"):
        v2spice.convert(text, "routed.v", kit(), outputs={"sg13g2_inv_1": {"Y"}})


def test_kit_outputs_read_from_models(tmp_path):
    models = tmp_path / "cells.v"
    models.write_text("// module sg13g2_fake (Z); output Z; endmodule in a comment\n"
                      "module sg13g2_inv_1 (Y, A);\n\toutput Y;\n\tinput A;\n\tnot (Y, A);\nendmodule\n"
                      "module sg13g2_dfrbp_1 (Q, Q_N, CLK);\n\toutput Q, Q_N;\n\tinput CLK;\nendmodule\n")
    assert v2spice.read_kit_outputs(str(models)) == {"sg13g2_inv_1": {"Y"},
                                                     "sg13g2_dfrbp_1": {"Q", "Q_N"}}
    with pytest.raises(v2spice.NetlistError):
        v2spice.read_kit_outputs(str(tmp_path / "none.v"))
