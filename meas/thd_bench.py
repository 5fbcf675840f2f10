"""Bench thd: the integrator's distortion at 0.6 Vpp differential output, on the OTA's model.

    python3 meas/thd_bench.py     (signoff runs it: $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST)

1. Runs benches/ota_fit.sp through the core at this corner (its extraction, from
   $SIGNOFF_NETLIST) and fits the model there (meas/ota_fit.py), as the model bench does, in a
   folder of its own: nothing is shared with another bench or kept between runs.
2. Runs benches/thd.sp with that card and the CMFB's capacitance a side (the core's output
   capacitance less the OTA's own, from the same fit): the integrator with the model OTA and
   resistive switches, a coherent sine of 3 periods in 128 clocks giving 0.6 Vpp differential.
3. Samples OUTP - OUTN at the end of each integrate phase (p2 falling) from the 4th on, 128
   samples, and prints thd_db (harmonics 2-5 over the fundamental; meas/thd.py), amp_v (the
   fundamental's peak, 0.3 V aimed at), h2_db .. h5_db and the fitted parameters.
Exits non-zero, printing why, when a simulation fails or a figure cannot be made.
"""
import os
import sys

import ota_fit
import thd
from ota_model import BENCHES, RunError, _deck_text, fit_here, run_ngspice, signoff_env
from wavedata import WaveError, print_figures, read_wrdata

SKIP, N, CYCLES = 3, 128, 3   # p2 falls left out, samples judged, input periods in them


def main():
    env = signoff_env("thd")
    if env is None:
        return 1
    top, corner, head = env
    try:
        p, card = fit_here(top, corner, head, "thd")
        ccmfb = p["c_core"] - p["cout"]
        if not ccmfb > 0:
            raise WaveError(f"the fit leaves the CMFB {ccmfb * 1e15:.1f} fF a side")
        params = os.path.join(top, "thd_params.inc")
        with open(params, "w") as f:
            f.write(f".param ccmfb={ccmfb:.6g}\n")
        rundir = os.path.join(top, "thd")
        run_ngspice(rundir, "thd.sp", _deck_text(os.path.join(BENCHES, "thd.sp"),
                                                 f"thd (model) at {corner}",
                                                 [head[0], card, params]))
        x = thd.samples_at_edges(read_wrdata(os.path.join(rundir, "thd.dat")),
                                 "outp,outn", "p2", SKIP, N)
        out = thd.thd(x, CYCLES)
    except (RunError, WaveError) as e:
        print(f"thd bench failed: {e}")
        return 1
    out["ccmfb_ff"] = ccmfb * 1e15
    out.update(ota_fit.figures(p))
    print_figures(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
