# wispintegrator: first integrator of a switched-capacitor delta-sigma modulator (IHP SG13G2)

A hard macro for a wearable biosignal chip: the first, fully differential switched-capacitor
integrator of a delta-sigma modulator, at 1.2 V (1.08-1.32 V) and a 4 MHz two-phase clock, from
-20 to 85 C. It samples INP-INN on Cs = 1 pF a side, and in the integrate phase moves the charge
onto Ci = 2 pF against a 1-bit feedback DAC (VREFP/VREFN chosen by DFB): each clock,
y[n] = y[n-1] + 0.5 (Vin - Vdac), driving the next stage's 2 pF. The amplifier is a Type-II
class-AB single-stage OTA after "Class-AB Single-Stage OpAmp for Low-Power Switched-Capacitor
Circuits" (Sutula, Dei, Teres and Serra-Graells, 2015): two complementary non-linear current
amplifiers, each a cross-coupled pair with split, self-biased crossing devices, steer the class-AB
current into cascoded output devices, with no compensation. Power-down (PD) stops everything; a
wake-up sequencer in sg13g2_stdcell releases the reset and raises READY.

Every block is hand-written SPICE on the kit's sg13_lv devices and cap_cmim, one block a file in
`ip/`; the sequencer is SystemVerilog (`rtl/`) synthesised with Yosys. The core (OTA, CMFB and the
vbcm replica) is drawn (`layout/core.tcl`, Magic Tcl on the kit's device generators) and every
bench that holds it simulates its extraction; the other blocks carry estimated wire loads.

```
 IBIAS 10uA -> [bias] -vbn,vbcn,vbcp,ibcm-> [core: ota + cmfb + vbcm replica] ---- OUTP/OUTN -> next stage (2 pF)
 PD ---------+-> (every leg gated)              ^ vinp/vinn  ^ c1,c2, rst  ^
             |                                  |            |             |
 INP/INN ----|----------------------------> [scnet: TG switches, Cs, Ci, DAC, DFB latch, reset ties] <- VCMI, VCMO, VREFP/N
 DFB --------|--------------------------------------^ p1,p1d,p2,p2d (+bar), rst
 CLK 4 MHz --+-> [wake_seq] -rst-> [clkgen] --------+----> c1,c2 (CMFB phases, also in reset)
             +-> (pd, clk)  -READY (pin)
```

| block | file | what it is |
|---|---|---|
| ota | ip/ota.spice | Type-II class-AB OTA: NMOS input pair on a cascoded tail, PMOS NCA halves of two cells (A diode + A' class-A copy, B cross-coupled, C self-biased, D output), NMOS NCAs fed by the copies, cascoded outputs, a common-mode device per output, PD clamps |
| cmfb | ip/cmfb.spice | switched-capacitor CMFB: Cc 0.118 pF sense, Cr 0.149 pF refresh a side (Cr >= Cc), rst tie of vcmfb to vbcm |
| core | ip/core.spice, layout/core.tcl | ota + cmfb + the vbcm replica, drawn: the leaf that signoff simulates as its extraction (the schematic includes ota.spice and cmfb.spice); pins vcmfb (CMFB output) and vcmg (CM devices' gates), joined in the integrator, let the gain, pm and cmloop benches run it through its ports |
| bias | ip/bias.spice | 10 uA diode, cascode-bias stacks whose triode devices track the cascoded devices' overdrive, ibcm from a cascoded tail finger; every leg gated in PD |
| scnet | ip/scnet.spice | bottom-plate sampling switches, Cs, Ci, the DAC switches, the DFB latch, reset ties, the sampling-phase load (1.5 pF a side to VCMI in p1, for the p1 loop's margin) |
| clkgen | ip/clkgen.spice | non-overlapping two-phase generator with RC delays, delayed plate-side phases, rst/PD gating |
| wake_seq | rtl/wake_seq.sv | 5 flops: rst falls on the 4th CLK rising edge after PD falls, READY on the 5th |
| integrator | ip/integrator.spice | the top: the blocks and the wire loads between them |

## Using it

Pins: VDDA, VDDD (1.08-1.32 V), VSS; INP/INN; OUTP/OUTN; VCMI 0.75 V (OTA input common mode);
VCMO 0.6 V (output common mode); VREFP/VREFN; DFB; IBIAS (10 uA in); CLK (4 MHz, p1 = sampling while
CLK is high, p2 = integrate while low); PD (1 = power-down, asynchronous); READY.

- DFB may change right after the CLK edge that ends an integrate phase: the macro latches it in
  the sampling phase and holds it through the integrate phase.
- References. In a second-order 1-bit loop around this integrator, its output swings to 1.36 x
  (VREFP - VREFN) for an input of half the DAC level (model/loop2.py, the ideal loop with both
  gains 0.5). The OTA is designed for +-0.3 V differential output, so the working references are
  VREFP/VREFN = 0.71/0.49 V (0.22 V, input up to +-0.11 V differential peak). The 0.9/0.3 V
  references serve the 0.6 V full-scale step of the settling row; the DAC switches serve both.
- READY rises at the end of the first integrate phase, 1.1 us after PD falls (tt); every integrate
  phase from then on is within 0.1 % of its steady-state step (bench wakeup).

## Results

All figures below are from the schematic (every block as transistors with estimated wire loads;
nothing is drawn yet), from the whole `signoff run signoff/integrator.toml` that `.ci/run` made on
a clean clone of commit 833be22 on 2026-12-25 (per-corner values read from its run folders and
values.csv under build/signoff/), at the four corners of the specification: tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -20 C), ss_hot (ss, 1.08 V, 85 C, worst-case passives), ff_hot (ff, 1.32 V,
85 C). Rows not yet met or not yet built are in `signoff/pending`, so the run ends SIGNOFF OPEN.
`signoff/core.toml` (kind analog) judges the core alone on its row gain (at least 50 dB at the
same corners): met on the schematic, open until the core is drawn and extracted.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| settle: error 100 ns after a 0.6 V step | <= 0.1 % | 0.0011 % | 0.00035 % | 0.0023 % | 0.00041 % | settle (whole circuit) |
| time to settle within 0.1 % | (figure) | 48 ns | 62 ns | 71 ns | 40 ns | settle |
| gain: lowest OTA DC gain over +-0.3 V | >= 50 dB | 58.7 dB | 59.0 dB | 54.5 dB | 57.4 dB | gain |
| pm: phase margin, 1-20 pF, worst of both phases, -20 and 85 C | >= 50 deg | 61.6 deg | 63.0 deg | 63.0 deg | 59.7 deg | pm |
| wakeup: PD falling to the first settled phase | <= 2000 ns | 1100 ns | 1100 ns | 1100 ns | 1100 ns | wakeup (whole circuit, two initial states) |
| pd_current, clock stopped | <= 1 uA | | | | 0.33 uA | pd (whole circuit) |
| active_current at 4 MHz | <= 360 uA | 158 uA | | | | active (whole circuit) |
| cm_mismatch: output CM - 0.6 V, mean +- 3 sigma of 30 | +-25 mV | -12.1..+12.2 mV | -10.6..+13.0 mV | | -15.0..+10.3 mV | cm (blocks, no sequencer) |
| function_tt: two bursts, worst error against the ideal | <= 2 % | 0.18 % | | | | top_tt (whole circuit) |
| function: one burst at the working references | <= 2 % | 0.13 % | 0.046 % | 0.086 % | 0.21 % | top (whole circuit) |
| cm_loop: CM loop phase margin, 1 and 20 pF | >= 45 deg | 122 deg | 119 deg | 118 deg | 127 deg | cmloop |
| startup: first wake-up from every node at 0 V | <= 10 us | 0.85 us | 0.85 us | 0.85 us | 0.85 us | startup (blocks + sequencer) |
| slew_fom (stretch) | >= 1 V/us*pF/uW | 0.75 | 0.81 | 0.66 | 0.67 | slew: missed, printed |
| model_settle, thd (stretch) | | not built | | | | the Verilog-A model: pending |
| logic_bench, logic_reset, flow rows | | not built | | | | the sequencer's bench and flow: pending |

The project's own rows (architecture budgets and review tests), same run, over the four corners:
OTA Gm 0.90-1.17 mS (>= 0.8, least at ss_hot), OTA quiescent 113 uA at tt (<= 180), D_p/D_n
match 0.11-0.77 % (<= 1, worst ss_cold), sampling-phase margin pm_p1 62.9-77.4 deg at -20 and
85 C (>= 45, least at ff_hot, -20 C), CM loop's low-frequency phase -23..+31 deg (within +-90) and
its operating point 0.600-0.603 V (0.575-0.625), bias settling 74-91 ns (<= 500) at 35.9-38.0 uA
(<= 40), worst switch time constant 1.62 ns at ss_cold (<= 2), switch charge injection
0.03-0.13 mV (<= 0.5), non-overlap 2.49-4.36 ns (2-5), plate-phase lag 1.19-2.50 ns (1-3),
clock generator 4.5 uA at tt (<= 30) and 40 nA in PD at ff_hot (<= 50), no integrator phase
during reset, rst released on the 4th CLK edge after PD falls (3.00 periods from the first) and set
0.5-0.8 ns after PD rises, CM drift over the cm bench's last cycle 0.008-0.145 mV (<= 0.5),
wake-up step error from READY on 0.0015-0.0080 % (<= 0.1), overload: steps back within
0.0013-0.011 % from the first phase inside +-0.3 V (<= 0.1) and OTA current back within 0.09 %
(<= 10). Printed, not judged: the nominal sample's output CM +0.82 / +1.97 / +1.57 / -1.57 mV
(tt / ss_cold / ss_hot / ff_hot); the NCA transfer's deviation from the Type-II law 21.7-24.2 %
over 0.2-1.8 I0 and its peak 3.3-3.7x quiescent against the law's 5x (doc/nca_law.png, from
ota_op at ss_hot and ff_hot); after the overload the 3rd phase's step is still 6.6-15.7 % off while
the charge integrated beyond the rails unwinds (4-6 phases).

Thinnest margins: gain at ss_hot (4.5 dB; the PMOS output cascode and D share 0.33 V at +0.15 V a
side on 1.08 V), pm at ff_hot, 1 pF, -20 C (9.7 deg), cm_mismatch at ff_hot (10 mV), the clock
generator's PD leakage at ff_hot (40 against 50 nA) and the shortest non-overlap at ff_hot
(0.49 ns over 2 ns). slew_fom misses its stretch aim (0.66-0.81 against 1): D's drain sits about
0.2 V from the rail for the gain row, which caps the NCA's peak current (doc/failures.md,
attempts on limits).

CI time (against the 30 min aim): that `.ci/run` took 21.0 min of wall time on 8 cores. The
ngspice runs took 9553 s in all; per bench and corner below, the sum of each run's elapsed time
(one thread a run, from the file times of its run folder: run.sp written, run.log last written),
which stands for its CPU time while no more runs than cores go at once. The cm bench's 93 runs
(30 mismatch samples at three corners and the nominal at four) take 46 % of it.

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cm | 1419 s (31 runs) | 1372 s (31) | 48 s (1) | 1525 s (31) |
| wakeup | 389 s | 380 s | 370 s | 405 s |
| startup | 167 s | 168 s | 153 s | 169 s |
| settle, top, overload, qinj (each) | 106-110 s | 105-110 s | 101-109 s | 106-112 s |
| clkgen | 94 s | 87 s | 90 s | 96 s |
| top_tt, active, pd | 219 s, 90 s, - | - | - | -, -, 207 s |
| seq | 42 s | 40 s | 39 s | 41 s |
| pm (10 runs), slew, gain, ota_op, bias, cmloop, ron | 24, 21, 4, 3, 2, 1, 0 s | 25, 21, 4, 3, 3, 1, 0 s | 26, 21, 3, 3, 3, 1, 0 s | 21, 24, 3, 2, 2, 1, 0 s |

Outside CI, `make crossings` ran each block's shortest bench (gain, cmloop, bias, ron, clkgen,
qinj and pm) once at four crossings of the specification's ranges that its corners leave out: ff
at 1.08 V and 85 C; ff at 1.32 V and -20 C; ss at 1.08 V and -20 C with the best-case passives;
ff at 1.32 V and 85 C with the worst-case passives (doc/crossings.md, generated by that run at
commit 497d852, whose circuits and benches are this commit's, from the schematic, 2026-12-25).
All 48 runs ran and every row holds. Thinnest: gain 54.1 dB at ff, 1.08 V, 85 C (>= 50), pm
59.8 deg at ff, 1.32 V, -20 C (1 pF; >= 50), pm_p1 63.1 deg at ss, 1.08 V, -20 C, bcs (>= 45).

![whole integrator, two bursts at tt](doc/top_tt.png)

## Commands

    make            build: the sequencer's gate netlist and its SPICE (build/rtl/), the benches' stimulus,
                    the drawn core's GDS (build/layout/core.gds, its figures printed) and the netlist
                    that the benches simulate for it (signoff's extraction with each device's fingers
                    merged, build/layout/core_merged.spice)
    make layout-png the picture of the drawn core, doc/core_layout.png (KLayout's Python module)
    make sim        the whole integrator at the typical corner (bench top_tt), its figures printed
    make check      the test command: build, the measurement code's tests, then `signoff run` whole
                    on each configuration in signoff/ (.ci/run calls it)
    make crossings  outside CI (make check does not call it): each block's shortest bench at the
                    crossings of crossings/integrator.toml, one `signoff sim` run at a time (~20 min),
                    judged by meas/judge_crossings.py against the rows of signoff/*.toml into
                    doc/crossings.md; fails when a row misses or a run fails

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45, Yosys with read_slang, Magic and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with
one line; only **SIGNOFF PASS** is signed off. While rows or parts are listed in
`signoff/pending` (each with its figure and reason), the best it can say is SIGNOFF OPEN.

Layout of the project: `ip/` blocks, `layout/` the drawn core's script (and the finger merge of its
extraction), `rtl/` the sequencer, `benches/` ngspice decks (their
stimulus in `benches/stim/`, written by `benches/patterns.py`), `model/` the loop model, `meas/`
the measurement code that a deck's `meas` cannot do, with its tests in `tests/` (their own input
files in `tests/cases/`, the planted faults' patches in `tests/faults/`), `signoff/` the
configurations (integrator, core), the copied locked limits and the pending list, `crossings/` the configuration of the
crossings (no rows of its own: it is no sign-off), `doc/` the review table (doc/design_review.rst), design
failures (doc/failures.md), the crossings' table (doc/crossings.md) and plots.
