"""The OTA's Verilog-A model parameters (model/ota.va) fitted to what benches/ota_fit.sp wrote.

    python3 meas/ota_fit.py [DIR] [--model FILE]

DIR (default $SIGNOFF_DIR, the bench's run folder) holds the deck's files; each parameter is
printed as `name = number`, and with --model the model card `.model ota_fit ota_va ...` is
written to FILE. Exits non-zero, printing why, when a file is missing or garbled or a fit has
no answer. Definitions (i_p, i_n: current out of the core's outputs; vid, vod differential):
  gm_ms    d(i_p - i_n)/d(vid) at 100 kHz, mean of the two end levels vod = +-0.3 V (R21)
  ipeak_ua, knee  the class-AB law i_o = ipeak x / (1 + |x|^knee)^(1/knee), x = (gm/2) vid/ipeak,
           fitted (least squares) to i_o = (i_p - i_n)/2 against vid over 0..0.4 V in the
           direction of each step, at the level where it ends (+0.3 V for the rising step, -0.3 V
           for the falling one); i_max_ua is the largest |i_o| the sweep reached, law_rms_ua the
           fit's residual
  a0_db, vsw_v, nsw  the DC gain A = gm_d/g_d against vod (-0.5..+0.5 V), gm_d and g_d the
           partial derivatives of i_p - i_n in vid and -vod, fitted as a0 / (1 + |vod/vsw|^nsw)
           (least squares in dB; gain_rms_db the residual)
  tnd_ns, tnd2_ns  the transistors' transconductance up to 3 f_c, f_c = BETA gm / (2 pi
           C_LOAD) (the settling budget's feedback factor and load): a two-pole fit
           1/(1 + c1 jf - c2 f^2) of gm(f)/gm (least squares on 1/gm(f)), carried by the model
           as tnd = c1/(2 pi) and tnd2 = sqrt(c2)/(2 pi), real or complex poles alike.
           fit_dev_pct: the fit's largest residual over that band
  cout_ff  each output's own capacitance: the core's (AC vod; c_core_ff) less that of the CMFB's
           schematic held alike (its Cc, Cr and switches, which the model bench keeps beside the
           model), at F_CAP; cin_ff: each input's, from the input admittance (AC vid) at F_CAP
"""
import argparse
import cmath
import math
import os
import sys

from wavedata import WaveError, column, print_figures, read_wrdata

BETA = 0.6          # integrate phase's feedback factor (architecture, Settling budget)
C_LOAD = 3.3e-12    # F a side: next stage, Ci in series, CMFB, wiring (same)
F_CAP = 1e6         # Hz: where the capacitances are read (below the corner of Cr and its switch)
FIT_SPAN = 3        # the two-pole fit of gm(f) runs up to this many times f_c
LAW_SPAN = 0.4      # V: the law's fit over |vid| up to this (the sweep's end)
KNEES = [1.0 + 0.02 * k for k in range(401)]        # 1..9
NSWS = [1.0 + 0.05 * k for k in range(281)]         # 1..15


def _golden(f, lo, hi, tol):
    """Minimum of a unimodal f on [lo, hi]: (x, f(x))."""
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = f(c), f(d)
    while b - a > tol:
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = f(d)
    x = (a + b) / 2
    return x, f(x)


def _interp(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise WaveError(f"{x:.4g} outside the sweep {xs[0]:.4g}..{xs[-1]:.4g}")
    for k in range(1, len(xs)):
        if xs[k] >= x:
            x0, x1 = xs[k - 1], xs[k]
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0) if x1 > x0 else ys[k]
    return ys[-1]


def law(ipeak, knee, gm, vid):
    """Output current a side of the model's class-AB law (model/ota.va)."""
    x = 0.5 * gm * vid / ipeak
    return ipeak * x / (1 + abs(x) ** knee) ** (1 / knee)


def ac_transconductance(ac):
    """(frequencies, complex d(i_p - i_n)/d(vid), complex input admittance) of one AC file."""
    f = column(ac, "frequency")
    g = [complex(r, i) for r, i in zip(column(ac, "gr"), column(ac, "gi"))]
    y = [complex(r, i) for r, i in zip(column(ac, "yr"), column(ac, "yi"))]
    return f, g, y


def fit_gm(acs):
    """gm (S): the real part at the lowest frequency, mean over the end levels; each must be
    positive and its phase there within 5 degrees (a sign slip or an AC run that did not
    happen fails)."""
    vals = []
    for f, g, _ in acs:
        if abs(cmath.phase(g[0])) > math.radians(5) or g[0].real <= 0:
            raise WaveError(f"transconductance at {f[0]:.3g} Hz is {g[0]:.4g}: not a positive real")
        vals.append(g[0].real)
    return sum(vals) / len(vals)


def fit_poles(acs, gm):
    """((tnd, tnd2), f_c, worst residual): the two-pole fit of gm(f) as the model's time
    constants, mean over the end levels (see the module's text)."""
    fc = BETA * gm / (2 * math.pi * C_LOAD)
    c1s, c2s, resid = [], [], 0.0
    for f, g, _ in acs:
        pts = [(x, g[0].real / y) for x, y in zip(f, g) if x <= FIT_SPAN * fc]
        if len(pts) < 10 or f[-1] < FIT_SPAN * fc:
            raise WaveError(f"AC sweep ends at {f[-1]/1e6:.1f} MHz, short of {FIT_SPAN} f_c")
        # 1/G = 1 + c1 (jf) + c2 (jf)^2: Im(1/G) = c1 f, 1 - Re(1/G) = c2 f^2 (least squares)
        c1 = sum(r.imag * x for x, r in pts) / sum(x * x for x, _ in pts)
        c2 = sum((1 - r.real) * x * x for x, r in pts) / sum(x ** 4 for x, _ in pts)
        if c1 <= 0 or c2 <= 0:
            raise WaveError(f"gm(f) fits 1 + {c1:.3g} jf - {c2:.3g} f^2: no lagging poles")
        c1s.append(c1)
        c2s.append(c2)
        resid = max(resid, max(abs(1 / complex(1 - c2 * x * x, c1 * x) - 1 / r) for x, r in pts))
    c1, c2 = sum(c1s) / len(c1s), sum(c2s) / len(c2s)
    return (c1 / (2 * math.pi), math.sqrt(c2) / (2 * math.pi)), fc, resid


def fit_cap(f, y, sign=1.0):
    """Capacitance (F) from an admittance's imaginary part at F_CAP."""
    lf = [math.log(x) for x in f]
    im = _interp(lf, [sign * v.imag for v in y], math.log(F_CAP))
    c = im / (2 * math.pi * F_CAP)
    if c <= 0:
        raise WaveError(f"admittance reads a capacitance of {c:.3g} F: not a capacitor")
    return c


def law_points(slew_p, slew_n):
    """(vid, i_o - i_o(0)) in each step's direction at its end level, vid >= 0 mirrored."""
    pts = []
    for w, sign in ((slew_p, 1), (slew_n, -1)):
        v = column(w, "v-sweep")
        io = [(a - b) / 2 for a, b in zip(column(w, "iop"), column(w, "ion"))]
        if v[0] > -LAW_SPAN + 1e-6 or v[-1] < LAW_SPAN - 1e-6:
            raise WaveError(f"law sweep covers {v[0]:.3f}..{v[-1]:.3f} V, not +-{LAW_SPAN} V")
        i0 = _interp(v, io, 0.0)
        pts += [(sign * x, sign * (i - i0)) for x, i in zip(v, io)
                if 0 < sign * x <= LAW_SPAN + 1e-9]
    return pts


def fit_law(pts, gm):
    """(ipeak, knee, rms residual, largest current) of the law over pts."""
    imax = max(i for _, i in pts)
    if imax <= 0 or any(i < 0 for v, i in pts if v > 0.02):
        raise WaveError("the output current does not follow the input's sign: no class-AB law")

    def rms(ipeak, knee):
        return math.sqrt(sum((law(ipeak, knee, gm, v) - i) ** 2 for v, i in pts) / len(pts))

    best = None
    for knee in KNEES:
        ip, r = _golden(lambda x: rms(x, knee), 0.5 * imax, 4 * imax, 1e-4 * imax)
        if best is None or r < best[2]:
            best = (ip, knee, r)
    ip, knee, r = best
    if knee in (KNEES[0], KNEES[-1]) or ip > 3.9 * imax:
        raise WaveError(f"law fit ends on its bound (knee {knee:.2f}, ipeak {ip*1e6:.1f} uA)")
    return ip, knee, r, imax


def gain_points(rm, rp, dvid):
    """(vod, A) from the two output sweeps at vid = -dvid/2 and +dvid/2."""
    v = column(rm, "v-sweep")
    if v != column(rp, "v-sweep"):
        raise WaveError("the two output sweeps have different points")
    im = [a - b for a, b in zip(column(rm, "iop"), column(rm, "ion"))]
    ip = [a - b for a, b in zip(column(rp, "iop"), column(rp, "ion"))]
    pts = []
    for k in range(1, len(v) - 1):
        gmd = (ip[k] - im[k]) / dvid
        i0 = [(ip[j] + im[j]) / 2 for j in (k - 1, k + 1)]
        gd = -(i0[1] - i0[0]) / (v[k + 1] - v[k - 1])
        if gmd <= 0 or gd <= 0:
            raise WaveError(f"at vod = {v[k]:.3f} V gm {gmd:.3g} S, output conductance {gd:.3g} S: "
                            "no gain")
        pts.append((v[k], gmd / gd))
    return pts


def fit_gain(pts):
    """(a0, vsw, nsw, rms in dB) of a0 / (1 + |vod/vsw|^nsw) over pts, least squares in dB."""
    db = [(v, 20 * math.log10(a)) for v, a in pts]

    def solve(vsw, nsw):
        fall = [20 * math.log10(1 + abs(v / vsw) ** nsw) for v, _ in db]
        a0db = sum(d + f for (_, d), f in zip(db, fall)) / len(db)
        r = math.sqrt(sum((a0db - f - d) ** 2 for (_, d), f in zip(db, fall)) / len(db))
        return a0db, r

    best = None
    for nsw in NSWS:
        lv, r = _golden(lambda x: solve(math.exp(x), nsw)[1], math.log(0.05), math.log(20), 1e-4)
        if best is None or r < best[2]:
            best = (math.exp(lv), nsw, r)
    vsw, nsw, r = best
    a0db, r = solve(vsw, nsw)
    return 10 ** (a0db / 20), vsw, nsw, r


def fit(folder):
    """Every model parameter from the deck's files in folder: {name: value} in SI units."""
    def rd(name, first):
        return read_wrdata(os.path.join(folder, name), first)

    acs = [ac_transconductance(rd(f"ac_in_{s}.dat", "frequency")) for s in "pn"]
    gm = fit_gm(acs)
    (tnd, tnd2), fc, fit_dev = fit_poles(acs, gm)
    ipeak, knee, law_rms, imax = fit_law(law_points(rd("slew_p.dat", "v-sweep"),
                                                    rd("slew_n.dat", "v-sweep")), gm)
    a0, vsw, nsw, g_rms = fit_gain(gain_points(rd("rout_m.dat", "v-sweep"),
                                               rd("rout_p.dat", "v-sweep"), 2e-3))
    ao = rd("ac_out.dat", "frequency")
    yo = [complex(r, i) for r, i in zip(column(ao, "yr"), column(ao, "yi"))]
    yc = [complex(r, i) for r, i in zip(column(ao, "y2r"), column(ao, "y2i"))]
    # AC vod of 1: each side moves +-0.5 V and i_p - i_n is twice the current out of one side,
    # so the side's admittance is -(i_p - i_n)
    ccore = fit_cap(column(ao, "frequency"), yo, -1.0)
    cout = ccore - fit_cap(column(ao, "frequency"), yc, -1.0)
    if cout <= 0:
        raise WaveError(f"the core's outputs carry {ccore*1e15:.1f} fF, no more than its CMFB's")
    cin = sum(fit_cap(f, y) for f, _, y in acs) / len(acs)
    return {"gm": gm, "ipeak": ipeak, "knee": knee, "a0": a0, "vsw": vsw, "nsw": nsw,
            "tnd": tnd, "tnd2": tnd2, "cout": cout, "cin": cin, "c_core": ccore,
            "i_max": imax, "law_rms": law_rms, "gain_rms": g_rms, "fc": fc, "fit_dev": fit_dev}


def figures(p):
    """The printed figures, in the units their names say."""
    return {"gm_ms": p["gm"] * 1e3, "ipeak_ua": p["ipeak"] * 1e6, "knee": p["knee"],
            "a0_db": 20 * math.log10(p["a0"]), "vsw_v": p["vsw"], "nsw": p["nsw"],
            "tnd_ns": p["tnd"] * 1e9, "tnd2_ns": p["tnd2"] * 1e9,
            "cout_ff": p["cout"] * 1e15, "cin_ff": p["cin"] * 1e15,
            "c_core_ff": p["c_core"] * 1e15, "fit_dev_pct": 100 * p["fit_dev"],
            "i_max_ua": p["i_max"] * 1e6, "law_rms_ua": p["law_rms"] * 1e6,
            "gain_rms_db": p["gain_rms"], "fc_mhz": p["fc"] / 1e6}


MODEL_PARAMS = ("gm", "ipeak", "knee", "a0", "vsw", "nsw", "tnd", "tnd2", "cout", "cin")


def model_card(p, name="ota_fit"):
    """The .model line of model/ota.va's module ota_va with the fitted parameters."""
    return f".model {name} ota_va " + " ".join(f"{k}={p[k]:.6g}" for k in MODEL_PARAMS) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--model", help="write the model card here")
    a = ap.parse_args(argv)
    if not a.dir:
        print("measurement failed: no folder given and SIGNOFF_DIR unset")
        return 1
    try:
        p = fit(a.dir)
    except WaveError as e:
        print(f"measurement failed: {e}")
        return 1
    print_figures(figures(p))
    if a.model:
        with open(a.model, "w") as f:
            f.write(model_card(p))
    return 0


if __name__ == "__main__":
    sys.exit(main())
