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
vbcm replica) and the switch network scnet (Cs, Ci, the switches, the DFB latch, the
sampling-phase load) are drawn (`layout/core.tcl`, `layout/scnet.tcl`, Magic Tcl on the kit's
device generators, sharing `layout/draw.tcl`), and every bench that holds them simulates their
extractions; bias, clkgen and the top carry estimated wire loads. The OTA's Verilog-A model
(`model/ota.va`, OpenVAF), fitted at each corner through the extracted core, agrees with the
transistors on settling and carries the distortion bench. The datasheet is
`doc/datasheet.md`.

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
| scnet | ip/scnet.spice, layout/scnet.tcl | bottom-plate sampling switches, Cs, Ci, the DAC switches, the DFB latch, reset ties (outputs, summing nodes, Cs top plates), the sampling-phase load (1.5 pF a side to VCMI in p1, for the p1 loop's margin), drawn: Cs and Ci as equal 1 pF units in one row with dummies (doc/scnet.md) |
| clkgen | ip/clkgen.spice | non-overlapping two-phase generator with RC delays, delayed plate-side phases, rst/PD gating |
| wake_seq | rtl/wake_seq.sv | 5 flops: rst falls on the 4th CLK rising edge after PD falls, READY on the 5th |
| integrator | ip/integrator.spice | the top: the blocks and the wire loads between them |
| ota_va | model/ota.va | the OTA's Verilog-A model (class-AB law, output conductance falling near the swing limits, the NCA's delay as the two-pole fit of the transistors' gm(f)), fitted at each corner through the extracted core (benches/ota_fit.sp, meas/ota_fit.py) |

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

All figures below come from the whole `signoff run signoff/integrator.toml` and `signoff run
signoff/core.toml` that `.ci/run` made on a clean clone of commit 2fbebbe on 2026-12-25
(per-corner values read from values.csv and the run folders under build/signoff/), at the four
corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case
passives), ss_hot (ss, 1.08 V, 85 C, worst-case passives), ff_hot (ff, 1.32 V, 85 C, best-case
passives). In every bench that holds the core (OTA, CMFB, vbcm replica) it is the **extracted**
core: signoff's extraction of the drawn layout (capacitance to substrate and between nets), its
fingers merged; bias, scnet, clkgen and the sequencer (the OpenROAD flow's own synthesised
netlist) are their schematics with estimated wire loads; the model rows run the OTA's Verilog-A
model fitted at the corner through the extracted core. signoff marks such rows "met on the schematic" because not every block is drawn. ota_op
alone runs the OTA's schematic (its figures are device probes, whose names the extraction does not
keep). The column "schematic" repeats the worst figure of the same row before the core was drawn
(the whole run on commit 833be22, the core's schematic with estimated wire loads), to show what the
layout costs. Both runs end **SIGNOFF PASS**: every row of the specification is built and met at
every corner, `signoff/pending` is empty, and the one row missed is the stretch row slew_fom
(printed, gating nothing). The datasheet is doc/datasheet.md.

| row | limit | tt | ss_cold | ss_hot | ff_hot | schematic (833be22) | bench |
|---|---|---|---|---|---|---|---|
| settle: error 100 ns after a 0.6 V step | <= 0.1 % | 0.0022 % | 0.0010 % | 0.0035 % | 0.0036 % | 0.0023 % | settle (whole circuit) |
| time to settle within 0.1 % | (figure) | 46 ns | 61 ns | 71 ns | 37 ns | 71 ns | settle |
| gain: lowest OTA DC gain over +-0.3 V | >= 50 dB | 58.3 dB | 58.5 dB | 54.2 dB | 56.9 dB | 54.5 dB | gain; the same row in core.toml |
| pm: phase margin, 1-20 pF, worst of both phases, -20 and 85 C | >= 50 deg | 54.8 deg | 56.1 deg | 56.1 deg | 52.8 deg | 59.7 deg | pm (1 pF, -20 C worst) |
| wakeup: PD falling to the first settled phase | <= 2000 ns | 1100 ns | 1100 ns | 1100 ns | 1100 ns | 1100 ns | wakeup (whole circuit, two initial states) |
| pd_current, clock stopped | <= 1 uA | | | | 0.33 uA | 0.33 uA | pd (whole circuit) |
| active_current at 4 MHz | <= 360 uA | 158 uA | | | | 158 uA | active (whole circuit) |
| cm_mismatch: output CM - 0.6 V, mean +- 3 sigma of 30 | +-25 mV | -13.8..+15.3 mV | -13.2..+15.6 mV | | -15.2..+15.3 mV | -15.0..+13.0 mV | cm (blocks, no sequencer) |
| function_tt: two bursts, worst error against the ideal | <= 2 % | 0.18 % | | | | 0.18 % | top_tt (whole circuit) |
| function: one burst at the working references | <= 2 % | 0.12 % | 0.067 % | 0.10 % | 0.18 % | 0.21 % | top (whole circuit) |
| cm_loop: CM loop phase margin, 1 and 20 pF | >= 45 deg | 124.5 deg | 121.3 deg | 120.3 deg | 129.0 deg | 118 deg | cmloop |
| startup: first wake-up from every node at 0 V | <= 10 us | 0.85 us | 0.85 us | 0.85 us | 0.85 us | 0.85 us | startup (blocks + sequencer) |
| slew_fom (stretch) | >= 1 V/us*pF/uW | 0.74 | 0.79 | 0.64 | 0.66 | 0.66 | slew: missed, printed |
| model_settle: the model's time to 0.1 % against the transistors' | <= 10 % | 0.59 % | 0.33 % | 0.03 % | 8.55 % | (not built) | model (model against extracted core) |
| thd (stretch), 0.6 Vpp differential, harmonics 2-5 | <= -60 dB | -98.6 dB | -101.5 dB | -89.7 dB | -86.6 dB | (not built) | thd (model) |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | (not built) | logic (RTL and the flow's netlist, no corners) |
| flow_violations, flow_setup, flow_hold | 0, >= 0, >= 0 ns | 0, 0.52 ns, 0.079 ns | | | | (not built) | flow (slow and fast corners, 5 % derate) |

The drawn core (layout/core.tcl; doc/core_layout.png): 119.74 x 139.20 um, **16668 um2**; 71
generated devices placed (186 fingers, merged into 57 devices for simulation); the largest N+ area
to substrate tie distance 4.85 um (<= 20); the narrowest space beside a wide line 0.270 um; 867.8 fF
of wiring capacitance extracted. `signoff run signoff/core.toml`: DRC clean, LVS match (60 devices,
19 ports), extraction, gain 58.29 / 58.50 / 54.16 / 56.93 dB at tt / ss_cold / ss_hot / ff_hot
(>= 50, extracted), the layout fault pair_finger_wrong_side caught by LVS.

The project's own rows (architecture budgets and review tests), same run, over the four corners:
OTA Gm 0.90-1.17 mS (>= 0.8, least at ss_hot; schematic, ota_op), OTA quiescent 113 uA at tt
(<= 180, schematic), D_p/D_n match 0.11-0.77 % (<= 1, worst ss_cold, schematic), sampling-phase
margin pm_p1 54.5-69.0 deg at -20 and 85 C (>= 45, least at ff_hot, -20 C; extracted; schematic
62.9), CM loop's low-frequency phase -16.2..+20.8 deg (within +-90) and its operating point
0.601-0.603 V (0.575-0.625), bias settling 81-100 ns (<= 500) at 35.9-38.0 uA (<= 40), worst
switch time constant 1.62 ns at ss_cold (<= 2), switch charge injection 0.03-0.13 mV (<= 0.5),
non-overlap 2.49-4.36 ns (2-5), plate-phase lag 1.19-2.50 ns (1-3), clock generator 4.5 uA at tt
(<= 30) and 40 nA in PD at ff_hot (<= 50), no integrator phase during reset, rst released on the
4th CLK edge after PD falls (3.00 periods from the first) and set 0.5-0.9 ns after PD rises, CM
drift over the cm bench's last cycle 0.30-0.44 mV on the nominal sample (<= 0.5; schematic
0.008-0.145), wake-up step error from READY on 0.043-0.059 % (<= 0.1), overload: steps back
within 0.0020-0.015 % from the first phase inside +-0.3 V (<= 0.1) and OTA current back within
0.091 % (<= 10), the model's fitted Gm 0.89-1.16 mS (model_gm >= 0.55) and I_peak 55.0-61.4 uA a
side (model_ipeak >= 49.5; both least at ss_hot; through the extracted core), the routed
sequencer's cells those simulated (flow_netlist 0). Printed, not judged: the nominal sample's output CM +2.14 / +2.56 / +2.11 /
+1.52 mV (tt / ss_cold / ss_hot / ff_hot, extracted; schematic +0.82 / +1.97 / +1.57 / -1.57);
the mismatch samples' CM drift over the last cycle, at most 0.46 / 0.68 / 0.45 mV (tt / ss_cold /
ff_hot; read from their run logs); the NCA transfer's deviation from the Type-II law 21.7-24.2 %
over 0.2-1.8 I0 and its peak 3.3-3.7x quiescent against the law's 5x (doc/nca_law.png, from
ota_op at ss_hot and ff_hot, schematic); after the overload the 3rd phase's step is still
7.1-16.5 % off while the charge integrated beyond the rails unwinds (4-6 phases); the noise
estimate, 53 uV rms in 0.5 Hz-1 kHz at the input at tt (50-62 uV over the corners), almost all the
OTA's 1/f noise (doc/datasheet.md, Noise).

Planted faults, each a patch under tests/faults/ applied to a copy, all four caught by the faults
checks of the same runs: cm_device_on_nca_input (the CM devices' drains on the NCA inputs, in the
schematic and the layout script alike; cm_loop_hold), tail_half_width (the input pair's tail at
half width, both views; model_ipeak), ready_one_edge_early (READY from the rst flop;
logic_bench) and, in signoff/core.toml, pair_finger_wrong_side (a pair finger drawn on the other
side; LVS). Single-corner `signoff sim` runs on patched copies read cm_loop_hold 1.20 V (tt,
against 0.575-0.625) and model_ipeak 32.2-35.5 uA (four corners, against 49.5).

Thinnest margins: pm at ff_hot, 1 pF, -20 C (2.8 deg; the layout took 6.9 deg of it, most from the
wiring on the NCA's gate nodes gp_p/gp_n, about 80 fF each), the CM drift at ss_cold (0.435 mV
against 0.5 on the nominal sample; some mismatch samples drift up to 0.68 mV, not judged by the
row, though 0.7 mV cannot move cm_mismatch's 15.6 mV worst past 25), gain at ss_hot (4.2 dB), the
clock generator's PD leakage at ff_hot (40 against 50 nA), the shortest non-overlap at ff_hot
(0.49 ns over 2 ns), pm_p1 at ff_hot (9.5 deg) and model_settle at ff_hot (8.55 % against 10:
both the transistors and the model overshoot by about the 0.1 % band there). slew_fom misses its stretch aim (0.64-0.79
against 1): D's drain sits about 0.2 V from the rail for the gain row, which caps the NCA's peak
current (doc/failures.md, attempts on limits).

CI time (against the 30 min aim): that `.ci/run` took 25.9 min of wall time on 8 cores (make
check 25.9 min, the integrator's spec 25.0 min, its faults 13 s). The ngspice runs took 10998 s
in all, the command benches 404 s more (model 79-89 s a corner, thd 4-5 s, flow 49 s, logic 1 s);
9553 s on the schematic at 833be22. Per bench and corner below, the sum of each run's elapsed time
(one thread a run, from the file times of its run folder: run.sp or command.log.cmd written,
run.log or command.log last written), which stands for its CPU time while no more runs than cores
go at once. The cm bench's 94 runs (30 mismatch samples at three corners and the nominal at four)
take 41 % of it. The extracted core with each finger a device made the whole run take 45.8 min
(doc/failures.md); merging the fingers and a 2 ns step limit in cm brought it back.

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cm | 1530 s (31 runs) | 1562 s (31) | 43 s (1) | 1536 s (31) |
| wakeup | 454 s | 453 s | 435 s | 466 s |
| startup | 221 s | 198 s | 195 s | 209 s |
| settle, overload, top, qinj | 139, 139, 148, 128 s | 144, 140, 131, 127 s | 138, 131, 121, 125 s | 140, 144, 138, 127 s |
| clkgen, model | 108 s, 89 s | 104 s, 81 s | 107 s, 79 s | 107 s, 82 s |
| top_tt, active, pd, flow, logic | 267 s, 104 s, -, 49 s, 1 s | - | - | -, -, 233 s, -, - |
| seq | 48 s | 48 s | 47 s | 45 s |
| pm (10 runs), slew, gain, thd, ota_op, bias, ota_fit, cmloop (2 runs), ron | 34, 28, 5, 5, 3, 3, 3, 2, 0 s | 39, 27, 6, 5, 3, 3, 3, 2, 0 s | 38, 26, 5, 4, 3, 3, 3, 2, 0 s | 35, 28, 5, 4, 3, 3, 2, 2, 0 s |

Outside CI, `make crossings` ran each block's shortest bench (gain, cmloop, bias, ron, clkgen,
qinj and pm) once at four crossings of the specification's ranges that its corners leave out: ff
at 1.08 V and 85 C; ff at 1.32 V and -20 C; ss at 1.08 V and -20 C with the best-case passives;
ff at 1.32 V and 85 C with the worst-case passives (doc/crossings.md, generated by that run on
2026-12-25 at commit c203111 with its crossings configuration and heading as committed next: the
extracted core with the other blocks' schematics; 20.1 min). All 48 runs ran and every row holds.
Thinnest: gain 53.5 dB at ff, 1.08 V, 85 C (>= 50), pm 52.9 deg at ff, 1.32 V, -20 C (1 pF;
>= 50), pm_p1 57.7 deg at the same crossing (>= 45).

![whole integrator, two bursts at tt](doc/top_tt.png)

## Commands

    make            build: the sequencer's gate netlist (the OpenROAD flow's synthesis step alone, flow/)
                    and its SPICE (build/rtl/), the benches' stimulus,
                    the drawn core's GDS (build/layout/core.gds, its figures printed) and the netlist
                    that the benches simulate for it (signoff's extraction with each device's fingers
                    merged, build/layout/core_merged.spice), and the OTA's Verilog-A model compiled by
                    OpenVAF (build/model/ota.osdi)
    make layout-png the picture of the drawn core, doc/core_layout.png (KLayout's Python module)
    make sim        the whole integrator at the typical corner (bench top_tt), its figures printed
    make check      the test command: build, the measurement code's tests, then `signoff run` whole
                    on each configuration in signoff/ (.ci/run calls it)
    make logic      the sequencer's self-checking bench and reset test in Icarus, on its RTL and on
                    the flow's gate netlist (bench logic: rtl/tb/)
    make flow       the sequencer placed and routed by the OpenROAD flow from that same netlist, slow
                    and fast corners, 5 % derate (bench flow: flow/run.sh, ~1 min)
    make crossings  outside CI (make check does not call it): each block's shortest bench at the
                    crossings of crossings/integrator.toml, one `signoff sim` run at a time (~20 min),
                    judged by meas/judge_crossings.py against the rows of signoff/*.toml into
                    doc/crossings.md; fails when a row misses or a run fails
    make plots      outside CI: the datasheet's plots doc/settle.png, gain.png, loop_gain.png, cm.png,
                    wakeup.png and noise.png (doc/plots.py) from a signoff spec folder (SPEC=..., RUN=
                    the run's name for the titles), with its own gain sweep over temperature at ss,
                    1.08 V and the noise estimate (benches/noise.sp, no row) at the four corners

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45, OpenVAF, Yosys with read_slang, Magic, Icarus Verilog, the OpenROAD flow under $FLOW_HOME (with
OpenROAD and KLayout) and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with
one line; only **SIGNOFF PASS** is signed off. While rows or parts are listed in
`signoff/pending` (each with its figure and reason), the best it can say is SIGNOFF OPEN.

Layout of the project: `ip/` blocks, `layout/` the drawn core's script (and the finger merge of its
extraction), `rtl/` the sequencer (its logic bench in `rtl/tb/`), `flow/` its OpenROAD settings,
constraints and script, `benches/` ngspice decks (their
stimulus in `benches/stim/`, written by `benches/patterns.py`), `model/` the OTA's Verilog-A model (ota.va, with core_va.spice that
puts it in the core's place) and the second-order loop model (loop2.py), `meas/`
the measurement code that a deck's `meas` cannot do, with its tests in `tests/` (their own input
files in `tests/cases/`, the planted faults' patches in `tests/faults/`), `signoff/` the
configurations (integrator, core), the copied locked limits and the pending list, `crossings/` the configuration of the
crossings (no rows of its own: it is no sign-off), `doc/` the datasheet (doc/datasheet.md), the
review table (doc/design_review.rst), design failures (doc/failures.md), the crossings' table
(doc/crossings.md) and plots.
