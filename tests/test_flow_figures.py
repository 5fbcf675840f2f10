"""meas/flow_figures.py: the flow's figures from its reports, and the placed cells against the
simulated ones. Case: tests/cases/flow_run (a flow run folder and its simulated netlist sim.spice),
with the cells of tests/cases/kit_spice."""
import json
import os
import shutil

import pytest

import flow_figures as ff

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow_run")
LOGS = os.path.join("logs", "ihp-sg13g2", "wake_seq", "base")
DEF = os.path.join("results", "ihp-sg13g2", "wake_seq", "base", "6_final.def")
KIT = os.path.join(os.path.dirname(__file__), "cases", "kit_spice")


@pytest.fixture
def run(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(CASE, dst)
    return dst


def figures(run, spice=True):
    out, notes = ff.figures(str(run), "wake_seq", str(run / "sim.spice") if spice else None, KIT)
    return dict(out), notes


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def add_component(run, line):
    edit(run / DEF, "COMPONENTS 13 ;\n", f"COMPONENTS 14 ;\n    {line}\n")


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


def test_added_buffer_counted(run):
    add_component(run, "- hold7 sg13g2_dlygate4sd3_1 + SOURCE TIMING + PLACED ( 0 0 ) N ;")
    got, notes = figures(run)
    assert got["netlist_differences"] == 1
    assert "hold7" in notes[0] and "not simulated" in notes[0]


def test_clock_tree_buffer_not_simulated_counted(run):
    edit(run / "sim.spice", "Xclkbuf_0_clk clknet_0_clk clk vddd vss sg13g2_buf_2\n", "")
    got, notes = figures(run)
    assert got["netlist_differences"] == 1
    assert "clkbuf_0_clk" in notes[0]


def test_fill_without_devices_not_counted(run):
    add_component(run, "- FILLER_9_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;")
    got, notes = figures(run)
    assert got["netlist_differences"] == 0 and notes == []


def test_decap_not_simulated_counted(run):
    edit(run / "sim.spice", "XFILLER_0_2 vddd vss sg13g2_decap_4\n", "")
    got, notes = figures(run)
    assert got["netlist_differences"] == 1
    assert "FILLER_0_2" in notes[0]


def test_resized_and_simulated_only_counted(run):
    edit(run / "sim.spice", "sg13g2_buf_1\nXoutput4", "sg13g2_buf_2\nXoutput4")   # input2 resized
    edit(run / "sim.spice", ".ends", "Xextra net9 net1 vddd vss sg13g2_inv_1\n.ends")
    got, notes = figures(run)
    assert got["netlist_differences"] == 2
    assert any("input2" in n and "sg13g2_buf_2 simulated" in n for n in notes)
    assert any("extra" in n and "not a placed cell" in n for n in notes)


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


@pytest.mark.parametrize("change", [
    (DEF, "COMPONENTS 13 ;", "COMPONENTS 12 ;"),                       # count disagrees
    (DEF, "END COMPONENTS", "END"),                                    # section not closed
    (DEF, "- _08_ sg13g2_inv_1", "_08_ sg13g2_inv_1"),                 # statement garbled
    (DEF, "sg13g2_inv_1 + PLACED ( 25440", "sg13g2_inv_9 + PLACED ( 25440"),  # not in the kit
    ("sim.spice", ".ends wake_seq", ""),                               # subcircuit not closed
    ("sim.spice", ".subckt wake_seq", ".subckt other"),                # no subcircuit wake_seq
    ("sim.spice", "Xclkload0", "Rclkload0"),                           # not a cell instance
])
def test_garbled_netlist_fails(run, change):
    name, old, new = change
    edit(run / name, old, new)
    with pytest.raises(ff.FlowError):
        figures(run)


def test_missing_netlist_fails(run, capsys):
    (run / DEF).unlink()
    assert ff.main([str(run), "--spice", str(run / "sim.spice"), "--cells", KIT]) == 1
    assert "6_final.def" in capsys.readouterr().err
    shutil.copy(os.path.join(CASE, DEF), run / DEF)
    (run / "sim.spice").unlink()
    assert ff.main([str(run), "--spice", str(run / "sim.spice"), "--cells", KIT]) == 1
    assert "sim.spice" in capsys.readouterr().err


def test_main_prints_figures(run, capsys):
    assert ff.main([str(run), "--spice", str(run / "sim.spice"), "--cells", KIT]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "violations = 31" in out
    assert "setup_slack_ns = -0.25" in out
    assert "hold_slack_ns = 0.125" in out
    assert "netlist_differences = 0" in out
