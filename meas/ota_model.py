"""Bench model: the OTA's Verilog-A model against the transistors at one corner (a command bench).

    python3 meas/ota_model.py     (signoff runs it: $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST)

1. Runs benches/ota_fit.sp on the core (its extraction, from $SIGNOFF_NETLIST) and fits the
   model's parameters from it (meas/ota_fit.py), writing the model card.
2. Runs benches/model_settle.sp (two stretched integrate phases, the 0.6 V steps up and down) twice:
   with the core's transistors, and with blocks.inc's core replaced by core_va
   (model/core_va.spice: the model with that card beside the CMFB's schematic and the vbcm
   replica), the same bias, switches, clock generator, next stage and stimulus otherwise.
3. Prints each step's time to 0.1 % of the step (as the settle bench defines it) for the
   transistors and for the model, each step's deviation |model - transistors| over transistors in
   %, settle_dev_pct as the worse of the two, each run's error 100 ns into the phase and its
   steps, and every fitted parameter.
Each deck runs in its own folder under $SIGNOFF_DIR; nothing is kept between runs. Exits
non-zero, printing why, when a simulation fails or a figure cannot be made.
"""
import os
import re
import subprocess
import sys

import figures
import ota_fit
from wavedata import WaveError, print_figures, read_wrdata

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BENCHES = os.path.join(ROOT, "benches")
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such (vector|command)|unable to open|undefined parameter|"
                    r"too (few|many) parameters|unknown (model|subckt)|could not find", re.I | re.M)


class RunError(Exception):
    """A simulation that did not give what the bench needs."""


def _deck_text(path, title, head, swaps=None):
    """The deck at path for a run in another folder: its title replaced, the corner's header and
    the cells' netlist (and any files of head) included first, its own .include lines made
    absolute; swaps maps an include's file name to the file included in its place."""
    lines = open(path).read().split("\n")
    out = [title] + [f'.include "{h}"' for h in head]
    for ln in lines[1:]:
        m = re.match(r"\s*\.include\s+(\S+)\s*$", ln, re.I)
        if m:
            name = m.group(1).strip("'\"")
            target = ((swaps or {}).get(name)
                      or os.path.normpath(os.path.join(os.path.dirname(path), name)))
            if not os.path.exists(target):
                raise RunError(f"{os.path.basename(path)} includes {name}, which is missing")
            ln = f'.include "{target}"'
        out.append(ln)
    return "\n".join(out) + "\n"


def core_swapped(blocks_inc, out_path, cell="core_va"):
    """blocks.inc with its one core instance's cell name replaced by cell."""
    text = open(blocks_inc).read()
    new, n = re.subn(r"(?im)^(x\S*\s.*\s)core[ \t]*$", lambda m: m.group(1) + cell, text)
    if n != 1:
        raise RunError(f"{blocks_inc}: found {n} core instances (X... core), expected one")
    with open(out_path, "w") as f:
        f.write(new)
    return out_path


def run_ngspice(folder, deck_name, text):
    """Run one deck in folder (ngspice batch, one thread); raise RunError on any error line."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    out = open(log, errors="replace").read()
    bad = ERRORS.search(out)
    if rc != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit status {rc}"
        raise RunError(f"ngspice {deck_name} in {folder}: {why}")
    return out


def deviation_pct(t_tr, t_mo):
    """|t_mo - t_tr| / t_tr in %: how far the model's settling time is off the transistors'."""
    if not t_tr > 0 or not t_mo > 0:
        raise WaveError(f"settling times {t_tr} and {t_mo} ns: both must be positive")
    return 100 * abs(t_mo - t_tr) / t_tr


def step_deviations(tr, mo, directions=("up", "down")):
    """Each step's settling-time deviation of the model (mo) from the transistors (tr), both
    figures of meas/figures.py's settle, in %: {direction: deviation}."""
    return {d: deviation_pct(tr[f"t_settle_{d}_ns"], mo[f"t_settle_{d}_ns"]) for d in directions}


def fit_here(top, corner, head, bench):
    """Run benches/ota_fit.sp through the core in top/fit and fit the model there: the fitted
    parameters and the path of the model card written to top/ota_fit.model."""
    fitdir = os.path.join(top, "fit")
    run_ngspice(fitdir, "ota_fit.sp", _deck_text(os.path.join(BENCHES, "ota_fit.sp"),
                                                 f"ota_fit (bench {bench}) at {corner}", head))
    p = ota_fit.fit(fitdir)
    card = os.path.join(top, "ota_fit.model")
    with open(card, "w") as f:
        f.write(ota_fit.model_card(p))
    return p, card


def signoff_env(bench):
    """SIGNOFF_DIR, the corner's name and the header and netlist files, or None (printed why)."""
    env = {k: os.environ.get(f"SIGNOFF_{k.upper()}")
           for k in ("dir", "header", "netlist", "corner")}
    if not all(env[k] for k in ("dir", "header", "netlist")):
        print(f"{bench} bench: run by signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST unset)")
        return None
    return env["dir"], env["corner"] or "?", [env["header"], env["netlist"]]


def settle_run(folder, deck_text):
    run_ngspice(folder, "settle.sp", deck_text)
    return figures.settle(read_wrdata(os.path.join(folder, "settle.dat")))


def main():
    env = signoff_env("model")
    if env is None:
        return 1
    top, corner, head = env
    try:
        # 1. the fit, through the core at this corner
        p, card = fit_here(top, corner, head, "model")
        # 2. the settling phase with the transistors, then with the model in their place
        deck = os.path.join(BENCHES, "model_settle.sp")
        tr = settle_run(os.path.join(top, "transistors"),
                        _deck_text(deck, f"model_settle (transistors) at {corner}", head))
        mdir = os.path.join(top, "model")
        os.makedirs(mdir, exist_ok=True)
        blocks = core_swapped(os.path.join(BENCHES, "blocks.inc"),
                              os.path.join(mdir, "blocks_va.inc"))
        keep = [os.path.join(ROOT, *f) for f in (("ip", "cmfb.spice"), ("benches", "cmdc.inc"),
                                                 ("model", "core_va.spice"))]
        mo = settle_run(mdir, _deck_text(deck, f"model_settle (model) at {corner}",
                                         head + keep + [card], {"blocks.inc": blocks}))
        dev = step_deviations(tr, mo)
        out = {"settle_dev_pct": max(dev.values()),
               "error_pct": tr["error_pct"], "error_model_pct": mo["error_pct"]}
        for d in ("up", "down"):
            out.update({f"t_settle_{d}_ns": tr[f"t_settle_{d}_ns"],
                        f"t_settle_model_{d}_ns": mo[f"t_settle_{d}_ns"],
                        f"settle_dev_{d}_pct": dev[d],
                        f"step_{d}_v": tr[f"step_{d}_v"], f"step_model_{d}_v": mo[f"step_{d}_v"]})
    except (RunError, WaveError) as e:
        print(f"model bench failed: {e}")
        return 1
    out.update(ota_fit.figures(p))
    print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
