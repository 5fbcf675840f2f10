"""Tests of meas/judge_crossings.py: runs laid out as `make crossings` leaves them, known answers."""
import pytest

import judge_crossings as jc

CONFIG = """
name = "crossings"
[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
[[bench]]
name = "amp"
deck = "benches/amp.sp"
[[bench]]
name = "loop"
deck = "benches/loop.sp"
"""

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
[[spec]]
name = "gain"
figure = "amp.min_db"
min = 50
unit = "dB"
[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {cload = ["1p", "20p"], temp = [-20, 85]}
[[spec]]
name = "settle"
figure = "top.error_pct"
max = 0.1
"""

OWN = """
include = "signoff/x.limits.toml"
[[cell]]
name = "ota"
bench = "amp"
[[spec]]
name = "amp_current"
figure = "amp.i_ua"
max = 30
unit = "uA"
[[spec]]
name = "amp_quiescent"
figure = "amp.iq_ua"
max = 100
unit = "uA"
corners = ["tt"]
reason = "budget at tt"
"""


def setup(tmp_path, runs, limits=LIMITS):
    """runs: {run name: (rc or None for not run, what signoff printed, run.log text or None)}"""
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    sd = tmp_path / "signoff"
    sd.mkdir()
    (sd / "x.limits.toml").write_text(limits)
    (sd / "x.toml").write_text(OWN)
    rd = tmp_path / "runs"
    for name, (rc, said, log) in runs.items():
        d = rd / name
        (d / "sim").mkdir(parents=True)
        if rc is not None:
            (d / "rc").write_text(f"{rc}\n")
            (d / "sim.txt").write_text(said + "\nNot a sign-off. Schematic of amp\n")
        if log is not None:
            bench, corner = name.split(".")[:2]
            ld = d / "sim" / "spec" / bench / name.split(".", 1)[1].replace(".", "_")
            ld.mkdir(parents=True)
            (ld / "run.log").write_text(log)
    return tmp_path


def amp_log(min_db=55.0, i_ua=20.0, iq_ua=90.0):
    return ("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
            "point: vod 0.3 vcm 0.59 gain_db 55\n"
            f"min_db = {min_db}\ni_ua = {i_ua:.6e}\niq_ua = {iq_ua}\n"
            "ionx                =  3.382466e-05 from=  2.500000e-06 to=  3.000000e-06\n")


def good_runs():
    return {
        "amp.hot": (0, "amp hot: min_db=55", amp_log()),
        "amp.cold": (0, "amp cold: min_db=51", amp_log(51.0, 25.0, 120.0)),
        "loop.hot.cload=1p": (0, "loop hot", "pm_deg = 6.0e+01\n"),
        "loop.hot.cload=20p": (0, "loop hot", "pm_deg = 7.0e+01\n"),
        "loop.cold.cload=1p": (0, "loop cold", "pm_deg = 5.5e+01\n"),
        "loop.cold.cload=20p": (0, "loop cold", "pm_deg = 6.5e+01\n"),
    }


def run_table(tmp_path):
    out = tmp_path / "crossings.md"
    rc = jc.main(["table", str(tmp_path / "crossings.toml"), str(tmp_path / "signoff"),
                  str(tmp_path / "runs"), "-o", str(out), "--date", "2026-01-02",
                  "--commit", "abc1234"])
    return rc, out.read_text()


def rows_of(text):
    return [ln for ln in text.splitlines() if ln.startswith("| ")]


def test_runs_follow_the_rows_at_values_but_not_temperature(tmp_path, capsys):
    setup(tmp_path, {})
    assert jc.main(["runs", str(tmp_path / "crossings.toml"), str(tmp_path / "signoff")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "amp.hot amp hot", "amp.cold amp cold",
        "loop.hot.cload=1p loop hot --at cload=1p", "loop.hot.cload=20p loop hot --at cload=20p",
        "loop.cold.cload=1p loop cold --at cload=1p", "loop.cold.cload=20p loop cold --at cload=20p"]


def test_known_answer_table(tmp_path):
    setup(tmp_path, good_runs())
    rc, text = run_table(tmp_path)
    assert rc == 0
    assert "on 2026-01-02 at commit abc1234, from the schematic" in text
    assert "The specification's corners (tt, ss_cold) leave these crossings" in text
    assert rows_of(text) == [
        "| crossing | process | VDDA, VDDD | temperature | passives |",
        "| hot | ff | 1.08 V | 85 C | typ |",
        "| cold | ss | 1.08 V | -20 C | bcs |",
        "| row | set by | figure | limit | hot | cold |",
        "| gain | specification (x) | amp.min_db | >= 50 dB | 55 pass | 51 pass |",
        "| amp_current | own (x) | amp.i_ua | <= 30 uA | 20 pass | 25 pass |",
        "| amp_quiescent | own (x) | amp.iq_ua | <= 100 uA | 90 (row at tt only) "
        "| 120 (row at tt only) |",
        "| pm, cload = 1p | specification (x) | loop.pm_deg | >= 45 deg | 60 pass | 55 pass |",
        "| pm, cload = 20p | specification (x) | loop.pm_deg | >= 45 deg | 70 pass | 65 pass |",
    ]
    assert "Runs: 6, failed: 0. Rows x crossings missed: 0, failed: 0." in text
    assert "- amp.cold: min_db 51, i_ua 25, iq_ua 120, ionx 3.382e-05" in text


def test_misses_against_the_limits_read_from_the_rows(tmp_path):
    runs = good_runs()
    runs["amp.hot"] = (0, "", amp_log(min_db=49.99, i_ua=31.0))
    runs["loop.cold.cload=20p"] = (0, "", "pm_deg = 44.9\n")
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    r = rows_of(text)
    assert "| gain | specification (x) | amp.min_db | >= 50 dB | 49.99 MISS | 51 pass |" in r
    assert "| amp_current | own (x) | amp.i_ua | <= 30 uA | 31 MISS | 25 pass |" in r
    assert "| pm, cload = 20p | specification (x) | loop.pm_deg | >= 45 deg | 70 pass | 44.9 MISS |" in r
    assert "Rows x crossings missed: 3, failed: 0." in text
    # the same figures pass once the limit in the row is 49.9: the limit is read, not built in
    setup(tmp_path / "b", runs, LIMITS.replace("min = 50", "min = 49.9"))
    rc, text = run_table(tmp_path / "b")
    assert "| 49.99 pass | 51 pass |" in text


def test_a_value_just_under_the_limit_does_not_read_as_the_limit(tmp_path):
    runs = good_runs()
    runs["amp.hot"] = (0, "", amp_log(min_db=49.99996))
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert "| 49.99996 MISS |" in text


@pytest.mark.parametrize("values", [(0.3, 0.7), (0.7, 0.3)])
def test_a_name_printed_twice_is_judged_on_every_value(tmp_path, values):
    runs = good_runs()
    runs["amp.hot"] = (0, "", amp_log() + "".join(f"i_ua = {v * 100}\n" for v in values))
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    assert "| amp.i_ua | <= 30 uA | 20..70 MISS |" in text


@pytest.mark.parametrize("values", [(52.0, 48.0), (48.0, 52.0)])
def test_a_min_row_takes_the_lowest_value(tmp_path, values):
    runs = good_runs()
    runs["amp.cold"] = (0, "", "".join(f"min_db = {v}\n" for v in values) + "i_ua = 1\niq_ua = 1\n")
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert "| >= 50 dB | 55 pass | 48..52 MISS |" in text


def test_a_missing_figure_fails(tmp_path):
    runs = good_runs()
    runs["amp.cold"] = (0, "", "min_db = 55\niq_ua = 1\n")
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    assert "| amp.i_ua | <= 30 uA | 20 pass | FAIL: no figure |" in text
    assert "failed: 1." in text


@pytest.mark.parametrize("line", ["min_db = 5x.1", "min_db = nan", "min_db = ", "min_db = inf",
                                  "min_db = 55 dB", "min_db = 55 from=", "min_db = 55,3"])
def test_a_garbled_figure_fails(tmp_path, line):
    runs = good_runs()
    runs["amp.hot"] = (0, "", line + "\ni_ua = 1\niq_ua = 1\n")
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    assert "| amp.min_db | >= 50 dB | FAIL: garbled" in text


def test_a_crashed_run_fails_even_with_figures_printed(tmp_path):
    runs = good_runs()
    # a clean log with every figure, but signoff sim exited 1 (a time-out leaves such a log)
    runs["amp.cold"] = (1, "amp cold: ngspice: Error: timestep too small; see run.log", amp_log())
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    for fig in ("min_db", "i_ua"):
        assert f"| amp.{fig} | " in text
    r = [x for x in rows_of(text) if "| amp." in x]
    assert all(x.endswith("| FAIL: run failed |") for x in r)
    assert "Runs: 6, failed: 1. Rows x crossings missed: 0, failed: 3." in text
    assert "- amp.cold: signoff sim exited 1: amp cold: ngspice: Error: timestep too small" in text


@pytest.mark.parametrize("log", ["Error: RHS \"v(x)\" invalid\nmin_db = 55\ni_ua = 1\niq_ua = 1\n",
                                 "ERROR: a phase edge is missing in cycle 3\n" + amp_log(),
                                 "doAnalyses: TRAN:  Timestep too small\n" + amp_log()])
def test_an_error_in_the_log_fails_the_run_whatever_the_status(tmp_path, log):
    runs = good_runs()
    runs["amp.hot"] = (0, "amp hot: min_db=55", log)
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    assert "| amp.min_db | >= 50 dB | FAIL: run failed | 51 pass |" in text


@pytest.mark.parametrize("rc,log", [(None, None), (0, None), (2, None)])
def test_a_run_not_made_or_without_log_fails(tmp_path, rc, log):
    runs = good_runs()
    runs["loop.hot.cload=1p"] = (rc, "SIGNOFF ERROR: no such bench", log)
    setup(tmp_path, runs)
    rc_, text = run_table(tmp_path)
    assert rc_ == 1
    assert "| pm, cload = 1p | specification (x) | loop.pm_deg | >= 45 deg | FAIL: run failed |" in text
    assert "- loop.hot.cload=1p: " in text.split("## Failed runs")[1].split("##")[0]


def test_a_negative_figure_against_a_lone_max_fails(tmp_path):
    runs = good_runs()
    runs["amp.hot"] = (0, "", amp_log(i_ua=-20.0))
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert rc == 1
    assert "FAIL: -20 is negative against a lone max" in text


def test_a_row_in_two_files_is_one_row_with_both_sources(tmp_path):
    setup(tmp_path, good_runs())
    (tmp_path / "signoff" / "core.limits.toml").write_text(LIMITS.split("[[spec]]\nname = \"pm\"")[0])
    rc, text = run_table(tmp_path)
    assert "| gain | specification (core, x) | amp.min_db |" in text
    assert text.count("| amp.min_db |") == 1


@pytest.mark.parametrize("line,value", [("min_db = 5.5e+01", "55 pass"),
                                        ("min_db              =  4.9e+01 at=  1.0e+03", "49 MISS"),
                                        ("  min_db = 60 from=  2.5e-06 to=  3.0e-06", "60 pass")])
def test_meas_lines_give_their_value(tmp_path, line, value):
    runs = good_runs()
    runs["amp.hot"] = (0, "", line + "\ni_ua = 1\niq_ua = 1\n")
    setup(tmp_path, runs)
    rc, text = run_table(tmp_path)
    assert f"| amp.min_db | >= 50 dB | {value} | 51 pass |" in text


def test_a_block_whose_bench_is_not_run_fails(tmp_path):
    setup(tmp_path, good_runs())
    with open(tmp_path / "signoff" / "x.toml", "a") as f:
        f.write('[[cell]]\nname = "clkgen"\nbench = "clk"\n')
    rc, text = run_table(tmp_path)
    assert rc == 1
    assert "Blocks' benches not run: clk (failed)." in text


def test_the_heading_names_the_drawn_cells_as_extracted(tmp_path):
    cfg = tmp_path / "c.toml"
    cfg.write_text(CONFIG + '[[cell]]\nname = "amp"\nbench = "amp"\n')
    assert jc.source_of(str(cfg)) == "schematic"
    cfg.write_text(CONFIG + '[[cell]]\nname = "core"\nlayout = "build/core.gds"\n'
                   '[[cell]]\nname = "amp"\nbench = "amp"\n')
    assert jc.source_of(str(cfg)).startswith("extracted core (capacitance)")
    cfg.write_text("[[corner]\n")
    with pytest.raises(jc.CrossError):
        jc.source_of(str(cfg))
