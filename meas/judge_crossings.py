"""Judge the block benches run at the crossings of the specification's ranges (make crossings).

    python3 meas/judge_crossings.py runs CONFIG SIGNOFF_DIR
        one line per run to make: NAME BENCH CROSSING [--at KEY=VALUE ...]
    python3 meas/judge_crossings.py table CONFIG SIGNOFF_DIR RUNS_DIR [-o FILE]
        the table of every bench x crossing against every row, as markdown; exits 1 when a row
        misses or a run failed (the table is written first)

CONFIG is the crossings configuration (its [[corner]]s are the crossings, its [[bench]]es the
benches run). The rows and their limits are read from every SIGNOFF_DIR/*.toml: a row's figure is
BENCH.NAME and it holds min and/or max; rows of a *.limits.toml are the specification's, the rest
the project's own. A row's `at` values other than temp and vdd (the crossing sets those) give one
run each. RUNS_DIR/NAME/ holds each run: `rc` (the exit status of `signoff sim`), `sim.txt` (what
it printed) and `sim/` (its output folder, with one run.log). A figure is a log line
`name = number`; a name printed more than once is judged on every value.

A run that did not finish, exited non-zero or logged an error is a failure, and so is every row on
it; a figure that is missing or not a finite number fails its row. Nothing is skipped.
"""
import argparse
import datetime
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
# ngspice errors, a stalled transient, or a deck's own "ERROR:" line void a run
ERR = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted)", re.I)
MEAS_TAIL = re.compile(r"^([a-z]+=\s*\S+\s*)+$")
SWEPT_BY_CROSSING = ("temp", "vdd")


class CrossError(Exception):
    """A configuration or a row that cannot be read."""


# ---------------------------------------------------------------- configuration and rows

def _load(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CrossError(f"cannot read {path}: {e}") from None


def load_crossings(config):
    """The crossings ([[corner]]) and the benches ([[bench]] names) of the crossings config."""
    c = _load(config)
    corners, benches = c.get("corner", []), [b["name"] for b in c.get("bench", [])]
    if not corners or not benches:
        raise CrossError(f"{config}: no [[corner]] or no [[bench]]")
    return corners, benches


def source_of(config):
    """What the crossings simulate, for the table's heading: the cells that the config gives a
    layout run as their extraction, the rest as their schematics."""
    c = _load(config)
    drawn = sorted(x["name"] for x in c.get("cell", []) if x.get("layout"))
    if not drawn:
        return "schematic"
    return ("extracted " + ", ".join(drawn) + " (capacitance) with the other blocks' schematics")


def load_rows(signoff_dir):
    """Every [[spec]] row of SIGNOFF_DIR/*.toml; a row found in two files (the same name, figure
    and limits) is one row with both sources."""
    files = sorted(f for f in os.listdir(signoff_dir) if f.endswith(".toml"))
    if not files:
        raise CrossError(f"no configuration in {signoff_dir}")
    rows = {}
    for fn in files:
        for s in _load(os.path.join(signoff_dir, fn)).get("spec", []):
            fig = s.get("figure", "")
            if fig.count(".") != 1 or ("min" not in s and "max" not in s):
                raise CrossError(f"{fn}: row {s.get('name')!r} has no BENCH.NAME figure or no limit")
            at = {k: [str(x) for x in v] for k, v in s.get("at", {}).items()}
            key = (s["name"], fig, s.get("min"), s.get("max"), repr(sorted(at.items())))
            kind = "specification" if fn.endswith(".limits.toml") else "own"
            block = fn.split(".")[0]
            if key in rows:
                rows[key]["sources"].append(block)
                continue
            rows[key] = dict(name=s["name"], bench=fig.split(".")[0], fig=fig.split(".")[1],
                             min=s.get("min"), max=s.get("max"), unit=s.get("unit", ""), at=at,
                             corners=s.get("corners"), stretch=s.get("stretch", False),
                             samples=s.get("samples"), kind=kind, sources=[block])
    return list(rows.values())


def spec_corners(signoff_dir):
    """The names of the specification's corners: the [[corner]]s of SIGNOFF_DIR/*.limits.toml."""
    out = []
    for fn in sorted(f for f in os.listdir(signoff_dir) if f.endswith(".limits.toml")):
        out += [c["name"] for c in _load(os.path.join(signoff_dir, fn)).get("corner", [])
                if c["name"] not in out]
    return out


def cell_benches(signoff_dir):
    """The bench of every [[cell]] of SIGNOFF_DIR/*.toml: each block's shortest bench."""
    out = []
    for fn in sorted(f for f in os.listdir(signoff_dir) if f.endswith(".toml")):
        out += [c["bench"] for c in _load(os.path.join(signoff_dir, fn)).get("cell", [])
                if "bench" in c and c["bench"] not in out]
    return out


def combos(row):
    """The at-combinations a row is run at here: tuples of (key, value); () for none."""
    keys = [k for k in sorted(row["at"]) if k not in SWEPT_BY_CROSSING]
    return [tuple(zip(keys, vals)) for vals in itertools.product(*(row["at"][k] for k in keys))]


def run_name(bench, corner, combo):
    return ".".join([bench, corner] + [f"{k}={v}" for k, v in combo])


def plan(rows, corners, benches):
    """(name, bench, crossing, combo) for each run: every bench at every crossing, once for each
    at-combination of its rows (and once plain if a row has none, or the bench has no row)."""
    runs = []
    for b in benches:
        cs = []
        for r in rows:
            if r["bench"] == b:
                cs += [c for c in combos(r) if c not in cs]
        for corner in corners:
            for c in cs or [()]:
                runs.append((run_name(b, corner["name"], c), b, corner["name"], c))
    return runs


# ---------------------------------------------------------------- one run's output

def read_run(folder):
    """{'error': None or why the run failed, 'figures': {name: [raw strings]}} of one run."""
    rc_path = os.path.join(folder, "rc")
    if not os.path.exists(rc_path):
        return dict(error="not run (no exit status)", figures={})
    try:
        with open(os.path.join(folder, "sim.txt")) as f:
            said = [ln.strip() for ln in f if ln.strip() and not ln.startswith("Not a sign-off")]
    except OSError:
        said = []
    with open(rc_path) as f:
        rc = f.read().strip()
    logs = []
    for root, _, files in os.walk(os.path.join(folder, "sim")):
        logs += [os.path.join(root, n) for n in files if n == "run.log"]
    figures, error = {}, None
    if len(logs) == 1:
        with open(logs[0], errors="replace") as f:
            for ln in f:
                if error is None and ERR.match(ln):
                    error = "logged: " + ln.strip()
                m = FIG.match(ln)
                if m:
                    figures.setdefault(m.group(1), []).append(m.group(2))
    if rc != "0":
        error = f"signoff sim exited {rc or '(empty status)'}: " + (" / ".join(said) or "no output")
    elif len(logs) != 1:
        error = f"{len(logs)} run logs, one expected"
    return dict(error=error, figures=figures)


def _value(raw):
    """The number of a figure line's right-hand side, or None: one number, which ngspice's meas
    may follow with its window (`from= 2.5e-06 to= 3e-06`, `at= 1e3`); anything else is garbled."""
    first, _, rest = raw.partition(" ")
    if rest.strip() and not MEAS_TAIL.match(rest.strip()):
        return None
    try:
        v = float(first)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def _num(v, limits=()):
    """v in 4 significant digits, or more where 4 would read as equal to a limit."""
    s = f"{v:.4g}"
    if any(float(s) == x and v != x for x in limits if x is not None):
        s = f"{v:.8g}"
    return s


def judge(row, run, corner):
    """(status, text) of one row at one run. status: pass, miss, fail, na (the row is set at
    other corners only: shown, not judged), stretch (a missed stretch row: shown, gates nothing)."""
    if run["error"]:
        return "fail", "FAIL: run failed"
    raws = run["figures"].get(row["fig"])
    if not raws:
        return "fail", "FAIL: no figure"
    vals = [_value(r) for r in raws]
    if None in vals:
        bad = raws[vals.index(None)]
        return "fail", f"FAIL: garbled ({bad[:40]!r})"
    lo, hi = row["min"], row["max"]
    shown = _num(vals[0], (lo, hi)) if len(vals) == 1 else \
        f"{_num(min(vals), (lo, hi))}..{_num(max(vals), (lo, hi))}"
    if row["corners"] and corner not in row["corners"]:
        return "na", f"{shown} (row at {', '.join(row['corners'])} only)"
    if lo is None and hi is not None and hi > 0 and min(vals) < 0:
        return "fail", f"FAIL: {shown} is negative against a lone max"
    ok = all((lo is None or v >= lo) and (hi is None or v <= hi) for v in vals)
    if ok:
        return "pass", f"{shown} pass"
    if row["stretch"]:
        return "stretch", f"{shown} miss (stretch)"
    return "miss", f"{shown} MISS"


# ---------------------------------------------------------------- the table

def _limit(row):
    u = f" {row['unit']}" if row["unit"] else ""
    lo, hi = row["min"], row["max"]
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}{u}"
    return f">= {lo:g}{u}" if lo is not None else f"<= {hi:g}{u}"


def _cell(s):
    return str(s).replace("|", "/").replace("\n", " ")


def _passives(c):
    r, k = c.get("res", "typ"), c.get("cap", "typ")
    return r if r == k else f"res {r}, cap {k}"


def table(rows, corners, benches, runs_dir, date, commit, source, cells=(), spec=()):
    """The markdown of doc/crossings.md, its summary line, and whether anything missed or failed.
    cells: the blocks' benches, each of which must be among the benches run; spec: the names of
    the specification's corners."""
    runs = plan(rows, corners, benches)
    unrun = [b for b in cells if b not in benches]
    got = {name: read_run(os.path.join(runs_dir, name)) for name, *_ in runs}
    names = [c["name"] for c in corners]
    out = [
        "# Crossings of the specification's ranges: each block's shortest bench",
        "",
        f"Generated by `make crossings` (meas/judge_crossings.py) on {date} at commit {commit}, "
        f"from the {source}: every figure below comes from `signoff sim crossings/integrator.toml "
        "BENCH --corner CROSSING`, one bench at one crossing a run, with the kit's corner "
        "libraries for the crossing's process and passives. Do not edit; run `make crossings`.",
        "",
        f"The specification's corners ({', '.join(spec)}) leave these crossings of its ranges "
        "out. VDDD tracks VDDA at each.",
        "",
        "| crossing | process | VDDA, VDDD | temperature | passives |",
        "|---|---|---|---|---|",
    ]
    for c in corners:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C "
                   f"| {_passives(c)} |")
    out += ["", "Rows and limits as signoff/*.toml set them (specification: the locked limits; "
            "own: the project's rows). A row's `at` runs each value other than temperature and "
            "supply, which the crossing sets. A row set at other corners only is shown, not "
            "judged. A failed run fails every row on it.", "",
            "| row | set by | figure | limit | " + " | ".join(names) + " |",
            "|---|---|---|---|" + "---|" * len(names)]
    count = dict(other=0, miss=0, fail=0)
    for b in benches:
        for r in (r for r in rows if r["bench"] == b):
            for combo in combos(r):
                label = r["name"] + "".join(f", {k} = {v}" for k, v in combo)
                if r["samples"]:
                    label += " (nominal sample)"
                if r["stretch"]:
                    label += " (stretch)"
                cols = []
                for c in corners:
                    st, text = judge(r, got[run_name(b, c["name"], combo)], c["name"])
                    count[st if st in ("miss", "fail") else "other"] += 1
                    cols.append(_cell(text))
                out.append(f"| {label} | {r['kind']} ({', '.join(r['sources'])}) | {r['bench']}."
                           f"{r['fig']} | {_limit(r)} | " + " | ".join(cols) + " |")
    failed = [(n, b, c, got[n]["error"]) for n, b, c, _ in runs if got[n]["error"]]
    summary = (f"Runs: {len(runs)}, failed: {len(failed)}. Rows x crossings missed: "
               f"{count['miss']}, failed: {count['fail']}.")
    if unrun:
        summary += f" Blocks' benches not run: {', '.join(unrun)} (failed)."
    out += ["", summary, "", "## Failed runs", ""]
    out += [f"- {n}: {_cell(e)}" for n, b, c, e in failed] or ["None."]
    out += ["", "## Every figure printed, by run", ""]
    for n, b, c, _ in runs:
        if got[n]["error"]:
            out.append(f"- {n}: failed (above)")
            continue
        figs = []
        for k, raws in got[n]["figures"].items():
            vals = [_value(x) for x in raws]
            if None in vals:
                figs.append(f"{k} garbled {_cell(raws[vals.index(None)][:40])!r}")
            elif len(vals) == 1:
                figs.append(f"{k} {_num(vals[0])}")
            else:
                figs.append(f"{k} {_num(min(vals))}..{_num(max(vals))}")
        out.append(f"- {n}: " + (", ".join(figs) or "no figures"))
    return "\n".join(out) + "\n", summary, bool(failed or unrun or count["miss"] or count["fail"])


def _commit():
    def git(*a):
        return subprocess.run(["git", *a], capture_output=True, text=True, check=True).stdout
    try:
        h = git("rev-parse", "--short", "HEAD").strip()
        dirty = git("status", "--porcelain", "--", "ip", "benches", "rtl", "signoff", "crossings",
                    "meas", "Makefile")
    except (OSError, subprocess.CalledProcessError) as e:
        raise CrossError(f"cannot read the commit: {e}") from None
    paths = sorted({ln[3:].split("/")[0] for ln in dirty.splitlines()})
    return h + (f" with uncommitted changes in {', '.join(paths)}" if paths else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("runs")
    p.add_argument("config")
    p.add_argument("signoff_dir")
    p = sub.add_parser("table")
    p.add_argument("config")
    p.add_argument("signoff_dir")
    p.add_argument("runs_dir")
    p.add_argument("-o", "--output")
    p.add_argument("--date", default=None)
    p.add_argument("--commit", default=None)
    a = ap.parse_args(argv)
    try:
        corners, benches = load_crossings(a.config)
        rows = load_rows(a.signoff_dir)
        if a.cmd == "runs":
            for name, b, c, combo in plan(rows, corners, benches):
                print(" ".join([name, b, c] + [f"--at {k}={v}" for k, v in combo]))
            return 0
        text, summary, bad = table(rows, corners, benches, a.runs_dir,
                          a.date or datetime.date.today().isoformat(), a.commit or _commit(),
                          source_of(a.config), cell_benches(a.signoff_dir), spec_corners(a.signoff_dir))
    except CrossError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 2
    if a.output:
        with open(a.output, "w") as f:
            f.write(text)
    else:
        sys.stdout.write(text)
    print(f"crossings: {summary}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
