"""meas/flow_figures.py: the flow's figures from its reports, and the routed netlist against the
synthesised one. Case: tests/cases/flow_run (a flow run folder and a synthesised netlist)."""
import json
import os
import shutil

import pytest

import flow_figures as ff

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow_run")
LOGS = os.path.join("logs", "ihp-sg13g2", "wake_seq", "base")
FINAL = os.path.join("results", "ihp-sg13g2", "wake_seq", "base", "6_final.v")


@pytest.fixture
def run(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(CASE, dst)
    return dst


def figures(run, synth=True):
    out, notes = ff.figures(str(run), "wake_seq", str(run / "synth.v") if synth else None)
    return dict(out), notes


def edit_json(path, **changes):
    data = json.loads(path.read_text())
    for k, v in changes.items():
        if v is None:
            del data[k]
        else:
            data[k] = v
    path.write_text(json.dumps(data))


def test_known_answer(run):
    # DRC 1 + antenna nets 2 + slew 4 + cap 8 + fanout 16: each term once, and no other key
    # (iterations, pins, diodes, timing violation counts) counted
    got, notes = figures(run)
    assert got["violations"] == 31
    assert got["setup_slack_ns"] == -0.25
    assert got["hold_slack_ns"] == 0.125
    assert got["netlist_differences"] == 0 and notes == []


def test_setup_and_hold_not_swapped(run):
    edit_json(run / LOGS / "6_report.json", finish__timing__setup__ws=0.5,
              finish__timing__hold__ws=-0.75)
    got, _ = figures(run)
    assert (got["setup_slack_ns"], got["hold_slack_ns"]) == (0.5, -0.75)


def test_resized_missing_and_extra_cells_counted(run):
    final = run / FINAL
    text = final.read_text()
    text = text.replace("sg13g2_inv_1 _08_", "sg13g2_inv_2 _08_")           # resized
    text = text.replace(" sg13g2_a21o_1 _10_ (.A1(_00_), .A2(_00_), .B1(_00_), .X(ready));\n",
                        "")                                                  # missing
    text = text.replace("endmodule", " sg13g2_nand2_1 extra (.A(_00_), .B(_00_), .Y(net9));\n"
                        " sg13g2_inv_1 clkload1 (.A(clknet_0_clk));\nendmodule")  # 1 extra, 1 load
    final.write_text(text)
    got, notes = figures(run)
    assert got["netlist_differences"] == 3
    assert any("_08_" in n and "sg13g2_inv_2" in n for n in notes)
    assert any("_10_" in n for n in notes)
    assert any("extra" in n for n in notes)


def test_no_synth_no_netlist_figure(run):
    got, _ = figures(run, synth=False)
    assert "netlist_differences" not in got


@pytest.mark.parametrize("change", [
    ("5_2_route.json", "detailedroute__route__drc_errors", None),      # absent
    ("6_report.json", "finish__timing__hold__ws", "N/A"),              # not a number
    ("6_report.json", "finish__timing__setup__ws", float("nan")),
    ("6_report.json", "finish__timing__drv__max_cap", -1),             # not a count
    ("6_report.json", "finish__timing__drv__max_slew", 2.5),
])
def test_bad_figure_fails(run, change):
    name, key, value = change
    edit_json(run / LOGS / name, **{key: value})
    with pytest.raises(ff.FlowError):
        figures(run)


def test_missing_or_garbled_report_fails(run, capsys):
    (run / LOGS / "5_2_route.json").unlink()
    assert ff.main([str(run)]) == 1
    assert "5_2_route.json" in capsys.readouterr().err
    shutil.copy(os.path.join(CASE, LOGS, "5_2_route.json"), run / LOGS / "5_2_route.json")
    (run / LOGS / "6_report.json").write_text('{"finish__timing__setup__ws": 0.5,')
    assert ff.main([str(run)]) == 1


def test_empty_netlist_fails(run):
    (run / FINAL).write_text("module wake_seq (clk);\n input clk;\nendmodule\n")
    with pytest.raises(ff.FlowError):
        figures(run)


def test_main_prints_figures(run, capsys):
    assert ff.main([str(run), "--synth", str(run / "synth.v")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "violations = 31" in out
    assert "setup_slack_ns = -0.25" in out
    assert "hold_slack_ns = 0.125" in out
    assert "netlist_differences = 0" in out
