# Review table

Each finding of the plan's reviews, the test or run that answers it here, and its result. Figures
are from the schematic (every block as sg13_lv transistors and cap_cmim with estimated wire loads;
nothing is drawn yet), from the whole `signoff run signoff/integrator.toml` that `.ci/run` made
on a clean clone on 2026-12-25 (called "the whole run" below) unless a line names another run.

## First review of the plan (R1-R10)

| id | finding | test or run | result |
|---|---|---|---|
| R1 | the class-A copy device on node yp made D carry 1.5 Iin | ip/ota.spice: each NCA half is two cells sharing cp and yp (A diode + A' copy, B, C, D); bench ota_op prints I(D_p) and I(D_n) a side (row ota_match, own: agree within 1 %) and the NCA transfer against the Type-II relation | missed: id_match_pct 1.20 % tt, 0.26 % ss_cold, 2.83 % ff_hot (listed in signoff/pending). The NCA follows the square-law relation only at its bias point: nca_dev_pct 43-47 % over 0.2-1.8 I0, peak output current 2.7-3.2x quiescent (square law: 5x), because the NCA devices run in moderate to weak inversion |
| R2 | CMFB trimming the NMOS NCA inputs is positive feedback | a common-mode device per output under its cascode (ip/ota.spice); cm bench settles at 0.6 V; cmloop prints the low-frequency loop phase (row cm_loop_sign, own) | met: cm vcm_err_mv at the nominal sample -2.7 (tt), +0.5 (ss_cold), -7.0 (ff_hot); lf_phase_deg -8.2 to +2.6 (negative feedback); cm_loop pm 119-128 deg |
| R3 | CMFB capacitors left floating in PD; refresh alone takes 10+ cycles | rst tie of vcmfb to vbcm (ip/cmfb.spice); bench wakeup runs two whole integrators from the refresh capacitors' plates at 0 V and at VDDA (vcmfb is held by the rst tie all through PD, so it needs no initial state) and prints vcmfb - vbcm 2 ns before rst falls; PD rises in the middle of c1 at the end of top_tt's first burst, which then wakes again | met: wakeup t_ns 1100 at all three corners (READY's phase is the first settled one), vcmfb - vbcm at rst 0.000-0.001 mV in both circuits; top_tt's second burst 0.14 % (function_tt) |
| R4 | legs gated by held nodes stay on in PD | every leg with a held gate has a device that PD turns off (ip/ota.spice, ip/bias.spice, ip/core.spice); bench pd enters PD from 2 us of clocking (so vcmfb and Cr hold their active levels), the clock stopped low and, in a second circuit, high; currents at 1 us and 20 us | met: 0.326 uA at 20 us, 0.325 uA at 1 us (ff_hot, worse circuit), against 1 uA |
| R5 | TG dead band at mid-rail at 1.08 V, -20 C | bench ron sweeps every switch cell of scnet over 0-vdd and prints its worst time constant over its node's range (row switch_tau, own); settle and top at ss_cold; top's input crosses mid-rail (0.6 V +- 0.06 V a side) | met: tau_max_ns 1.62 (ss_cold, the VCMO output tie), 0.90 (tt); top at ss_cold 0.068 %; settle at ss_cold 0.0038 % |
| R6 | a 0.6 V step needs 1.2 V of input without a DAC | feedback DAC on VREFP/VREFN chosen by the latched DFB (ip/scnet.spice); settle at ss_cold with every source within 0.3-0.9 V | met: settle error 0.0038 % at ss_cold, t_settle 75 ns |
| R7 | the +-25 mV CM budget left out the OTA's imbalance and the replica | vbcm replica in core beside the CM devices (4 um2); ibcm from a cascoded copy of the tail so it tracks I0; cm row with 30 samples at each corner, the bench printing vcmfb - vbcm (the CMFB's correction) | met, thinly: mean -4.0 / -0.8 / -8.4 mV and sigma 4.6 / 4.4 / 4.9 mV at tt / ss_cold / ff_hot; worst mean - 3 sigma -23.0 mV at ff_hot against -25. I(D_p) - I(D_n) is printed by ota_op (above), not by cm |
| R8 | DC/AC benches with static CMFB phases leave the CM at DC open | gain, pm and cmloop hold vcmfb's DC through 100 Mohm from each output in series with a bench source of vcmo - vbcm (benches/cmdc.inc: 1 Tohm let gate and switch leakage move vcmfb by 0.6 V) and print the output CM | met: output CM 0.599 (gain, tt), 0.602 (ss_cold), 0.594 V (ff_hot), against 0.597 V at the end of p2 in the clocked cm bench (tt) |
| R9 | pm tested in the integrate phase only | bench pm: worst of the p2 and p1 states at each cload; p1 unloaded printed | pm row met: 57.1 deg worst (ff_hot, 1 pF, p1 state). Not met: the plan's pole placement for the p1 state; the p1 state with no load has 21-24 deg. The real sampling-phase load is now its own case and row (pm_p1, R11): 13.1-34.1 deg at its 0.40 pF a side and feedback factor 0.99 (`signoff sim` of bench pm at the four corners, -20 and 85 C, schematic; not yet in a whole run), listed in signoff/pending |
| R10 | no CI time budget | time of the whole run recorded; cm without the sequencer from the precharged state; bursts of 12 cycles | an earlier whole run of the same circuit (in a separate clone, before the last edit of the pending list) took 1158 s (19.3 min) on 8 cores, within the 30 min aim. In that run, with 8 runs sharing the cores, one run of top_tt took 248 s, one of top 119-129 s (ss_cold 119 s), one cm sample 53-56 s, and wakeup (two circuits) 475-492 s, over the plan's 3 minutes a run. CI's own wall time: see below |

## Second review of the plan

Cases found by reading the plan and the specification. Each was checked against the circuit with the
shortest run that shows it.

| case | what held | test or run | result |
|---|---|---|---|
| 1. DAC +-0.6 V drives a real second-order loop's first integrator far beyond +-0.3 V | held: in the ideal second-order 1-bit loop (both gains 0.5) the first integrator's output peaks at 0.97 x (VREFP - VREFN) for small inputs and 1.36 x for an input of half the DAC level, so +-0.6 V references reach 0.8 V | model/loop2.py (tests/test_loop2.py): working references 0.71/0.49 V (0.22 V), input up to +-0.11 V differential peak, keep the output within +-0.3 V; 0.9/0.3 V stay for the settling test. The DAC switches were resized for both sets (bench ron judges 0.66-0.95 V and 0.25-0.54 V); bench top (row function, every corner) runs at the working references with the bits of the ideal loop | fixed: top 0.11 % (tt), 0.068 % (ss_cold), 0.23 % (ff_hot); tau_rp 1.52 ns, tau_rn 1.25 ns at ss_cold |
| 2. cm bench stops before the SC CMFB settles | held for the plan (Cr was unconstrained, ~4 cycles) | Cr 0.149 pF >= Cc 0.118 pF (Cc + Cr = 0.27 pF); cm runs 10 cycles after rst falls; row cm_settled (own): the CM may move at most 0.5 mV over the last cycle | fixed: vcm_drift_mv 0.094-0.099 at the three corners |
| 3. per-step comparison never judges accumulated error | the plan's bench table says "each step against 0.5 x (Vin - Vdac)" | meas/figures.py (function) sums the ideal steps from zero at reset, over the phase that ends as READY rises and every later one, and compares the output at the end of every integrate phase with that running sum; tests/test_figures.py plants 1.5 mV per step that accumulates to 1.5 % | already handled |
| 4. DFB has no hold time, a quantiser changes it while p2 is still on | held | DFB latch in scnet, transparent while p1 is high, held through p2 and p2d; every whole-circuit bench now changes DFB 0.3 ns after the CLK edge that ends p2, as a quantiser does | fixed: function_tt 0.14 %, function 0.07-0.23 % with that timing |
| 5. READY may rise before integrate phases are accurate | held | meas/figures.py (wakeup) also prints ready_err_pct, the worst error of the step that ends as READY rises and of every later one; row wakeup_ready (own) holds it to 0.1 % | fixed: 0.008-0.010 % at the three corners |

## CI

`.ci/run` on a clean clone of the project (empty HOME, ../shared beside it for the lock check):
build, 42 tests of the measurement code, then `signoff run signoff/integrator.toml`, which took
1042 s for its spec group; `make check` took 17 min 28 s of wall time on 8 cores (134 min of CPU),
within the 30 min aim (R10). It ended SIGNOFF OPEN: every failure is on signoff/pending (the
sequencer's bench and flow, the model, the D_p/D_n match).
