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
`ip/`; the sequencer is SystemVerilog (`rtl/`), synthesised, placed and routed by the OpenROAD
flow on a die of its own. Every block is drawn: the core (OTA, CMFB and the vbcm replica), the
switch network scnet, bias and clkgen (`layout/NAME.tcl`, Magic Tcl on the kit's device
generators, sharing `layout/draw.tcl`), and every bench that holds them simulates their
extractions. The macro is one GDS and one LEF (`layout/integrator.tcl`: the blocks and the
sequencer's routed GDS placed and joined with fixed straps, doc/macro.md), signed off whole on
its flat extraction, and the benches carry the top wiring's extracted loads. The OTA's Verilog-A model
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
| cmfb | ip/cmfb.spice | switched-capacitor CMFB: Cc 0.118 pF sense, Cr 0.149 pF refresh a side (Cr >= Cc), dummies on vcmfb gated by c2b that take back the c2 switches' charge (so the output common mode holds through the sampling phase), rst tie of vcmfb to vbcm |
| core | ip/core.spice, layout/core.tcl | ota + cmfb + the vbcm replica, drawn: the leaf that signoff simulates as its extraction (the schematic includes ota.spice and cmfb.spice); pins vcmfb (CMFB output) and vcmg (CM devices' gates), joined in the integrator, let the gain, pm and cmloop benches run it through its ports |
| bias | ip/bias.spice, layout/bias.tcl | 10 uA diode, cascode-bias stacks whose triode devices track the cascoded devices' overdrive, ibcm from a cascoded tail finger; every leg gated in PD; drawn (doc/bias.md) |
| scnet | ip/scnet.spice, layout/scnet.tcl | bottom-plate sampling switches, Cs, Ci, the DAC switches, the DFB latch, reset ties (outputs, summing nodes, Cs top plates), the sampling-phase load (1.5 pF a side to VCMI in p1, for the p1 loop's margin), drawn: Cs and Ci as equal 1 pF units in one row with dummies (doc/scnet.md) |
| clkgen | ip/clkgen.spice, layout/clkgen.tcl | non-overlapping two-phase generator with RC delays, delayed plate-side phases, rst/PD gating; drawn with its two branches mirrored (doc/clkgen.md) |
| wake_seq | rtl/wake_seq.sv, flow/ | 5 flops: rst falls on the 4th CLK rising edge after PD falls, READY on the 5th; routed on a 30.72 x 34.02 um die, its routed netlist simulated (doc/sequencer.md) |
| integrator | ip/integrator.spice, layout/integrator.tcl | the top: the blocks, devices only (the macro's LVS schematic); the decks include the same subcircuit with the top wiring's extracted loads (build/layout/integrator_wired.spice, layout/wire_loads.py) |
| ota_va | model/ota.va | the OTA's Verilog-A model (class-AB law, output conductance falling near the swing limits, the NCA's delay as the two-pole fit of the transistors' gm(f)), fitted at each corner through the extracted core (benches/ota_fit.sp, meas/ota_fit.py) |

## Using it

Pins: VDDA, VDDD (1.08-1.32 V), VSS; INP/INN; OUTP/OUTN (each drives the next stage's 2 pF,
connected in the integrate phase p2 and reset to 0.6 V in the sampling phase p1); VCMI 0.75 V (OTA
input common mode); VCMO 0.6 V (output common mode); VREFP/VREFN; DFB; IBIAS (10 uA in); CLK (4 MHz,
p1 = sampling while CLK is high, p2 = integrate while low); PD (1 = power-down, asynchronous; hold
it at 1 from power-on until both supplies are within 1.08-1.32 V, since the sequencer has no
power-on reset); READY.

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

The figures below come from the whole `signoff run` of each configuration that `.ci/run` made on
a clean clone of commit a57b2bd on 2026-12-26, at the four corners of the specification: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives), ss_hot (ss, 1.08 V, 85 C,
worst-case passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). Per-corner values are read
from values.csv and the run folders under build/signoff/.

- Every block is **extracted** in every bench that holds it (core, scnet, bias, clkgen: signoff's
  extraction of the drawn layouts, capacitance to substrate and between nets, each device's
  fingers merged), the sequencer is its routed netlist, and the top's nets carry their loads from
  the macro's extraction. signoff still marks the whole-circuit rows "met on the schematic",
  because the top's subcircuit and the sequencer are netlists rather than listed drawn cells.
- The settle row also runs on the macro's flat extraction in signoff/macro.toml (every block and
  the top wiring drawn): 0.0018 / 0.0011 / 0.0038 / 0.0028 % at tt / ss_cold / ss_hot / ff_hot.
- ota_op runs the OTA's schematic, because its figures are device probes whose names the
  extraction does not keep. The model rows run the OTA's Verilog-A model, fitted at the corner
  through the extracted core.
- The column "before" repeats the worst figure of the same row from the whole run of 806efa8, the
  same circuit without the CMFB's c2 dummies (ip/cmfb.spice).

All six configurations (integrator, core, scnet, bias, clkgen, macro) end **SIGNOFF PASS**: every
row of the specification is built and met at every corner, and `signoff/pending` holds only the
CI time of the specification's configurations and of the whole run (below). The one row missed is
the stretch row slew_fom (printed, gating nothing).

| row | limit | tt | ss_cold | ss_hot | ff_hot | before (806efa8) | bench |
|---|---|---|---|---|---|---|---|
| settle: error 100 ns after a 0.6 V step | <= 0.1 % | 0.0018 % | 0.0011 % | 0.0037 % | 0.0028 % | 0.0036 % | settle (whole circuit); the same row on the macro's flat extraction |
| time to settle within 0.1 % | (figure) | 45.5 ns | 61.7 ns | 71.9 ns | 33.5 ns | 71.9 ns | settle |
| gain: lowest OTA DC gain over +-0.3 V | >= 50 dB | 58.3 dB | 58.5 dB | 54.2 dB | 56.9 dB | 54.2 dB | gain; the same row in core.toml |
| pm: 1-20 pF, worst of both phases, -20 and 85 C | >= 50 deg | 64.7 deg | 69.3 deg | 69.3 deg | 60.1 deg | 60.1 deg | pm (1 pF, -20 C worst) |
| wakeup: PD falling to the first settled phase | <= 2000 ns | 1100 ns | 1100 ns | 1100 ns | 1100 ns | 1100 ns | wakeup (two initial states) |
| pd_current, clock stopped | <= 1 uA | | | | 0.39 uA | 0.39 uA | pd |
| active_current at 4 MHz | <= 360 uA | 165 uA | | | | 165 uA | active |
| cm_mismatch: end of the integrate phase, mean +- 3 sigma of 30, with the switched next stage of the pins | +-25 mV | -6.9..+14.8 mV | -7.0..+13.1 mV | | -7.3..+16.1 mV | -9.4..+14.0 mV | cm (blocks, no sequencer) |
| cm_mismatch_sampling: end of the sampling phase, the same (a fixed 2 pF a side instead fails at ff_hot under mismatch) | +-25 mV | -10.5..+10.5 mV | -15.1..+4.4 mV | | -6.2..+16.7 mV | not read | cm |
| function_tt: two bursts | <= 2 % | 0.19 % | | | | 0.20 % | top_tt |
| function: one burst at the working references | <= 2 % | 0.12 % | 0.055 % | 0.085 % | 0.20 % | 0.21 % | top |
| cm_loop: CM loop phase margin, 1 and 20 pF | >= 45 deg | 123.6 deg | 120.5 deg | 119.5 deg | 127.9 deg | 120.4 deg | cmloop |
| startup: first wake-up from every node at 0 V | <= 10 us | 0.85 us | 0.85 us | 0.85 us | 0.85 us | 1.02 us | startup |
| slew_fom (stretch) | >= 1 | 0.74 | 0.80 | 0.65 | 0.66 | 0.64 | slew: missed, printed |
| model_settle: worse of both steps | <= 10 % | 1.17 % | 0.66 % | 1.14 % | 1.04 % | 1.20 % | model |
| thd (stretch), 0.6 Vpp, harmonics 2-5 | <= -60 dB | -98.7 dB | -101.5 dB | -89.7 dB | -86.6 dB | -86.6 dB | thd (model) |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | | 0, 0 | logic |
| flow_violations, flow_setup, flow_hold | 0, >= 0, >= 0 ns | 0, 0.48 ns, 0.081 ns | | | | 0, 0.48 ns, 0.081 ns | flow |

The project's own rows, same run, worst of the four corners (before in parentheses):

| row | limit | worst | where | before |
|---|---|---|---|---|
| pm_p1, sampling phase at its real load | >= 45 deg | 59.0 deg | ff_hot, 85 C | 59.0 deg |
| switch_tau, through scnet's ports | <= 2 ns | 1.57 ns (tin, 0.70 V) | ss_cold | 1.57 ns |
| switch_injection | <= 0.5 mV | 0.27 mV | ss_hot | 0.27 mV |
| wakeup_ready | <= 0.1 % | 0.042 % | ss_cold | 0.043 % |
| cm_settled (nominal sample) | <= 0.5 mV | 0.29 mV | ss_hot | 0.38 mV |
| cm_sampling_nominal (nominal sample at ss_hot, end of the sampling phase) | +-25 mV | -3.9 mV | ss_hot | not read |
| overload_recovery / overload_current | <= 0.1 % / <= 10 % | 0.019 % / 0.10 % | ss_hot / ss_cold | 0.020 % / 0.10 % |
| clk_nonoverlap (min / max) | 2-5 ns | 2.35 / 4.71 ns | ff_hot / ss_cold | 2.35 / 4.71 ns |
| clk_lag (min / max) | 1-3 ns | 1.22 / 2.75 ns | ff_hot / ss_cold | 1.22 / 2.75 ns |
| clk_current at 4 MHz / in PD | <= 30 uA / <= 50 nA | 11.2 uA (tt) / 40 nA (ff_hot) | | the same |
| ota_gm, ota_match, ota_quiescent (schematic, ota_op) | >= 0.8 mS, <= 1 %, <= 180 uA | 0.90 mS, 0.77 %, 113 uA | | the same |
| model_gm, model_ipeak | >= 0.55 mS, >= 49.5 uA | 0.89 mS, 55.0 uA | ss_hot | the same |
| bias_settle, bias_current | <= 500 ns, <= 40 uA | 108 ns, 38.0 uA | ss_hot, ff_hot | the same |
| cm_loop_sign, cm_loop_hold | +-90 deg, 0.575-0.625 V | -16.4..+20.8 deg, 0.591-0.603 V | | -16.2..+20.9 deg, 0.601-0.603 V |
| seq_release, seq_async, flow_netlist | 3-4.05, <= 5 ns, 0 | 3.006, 0.97 ns, 0 (no added buffer allowed) | | the same |

The CMFB's c2 dummies hold the output common mode through the sampling phase: on the nominal
sample it reads -0.1 / -5.5 / -3.9 / +5.0 mV at the end of the sampling phase and +3.7 / +2.8 /
+2.8 / +4.1 mV at the end of the integrate phase (tt / ss_cold / ss_hot / ff_hot). Without them
it sat at +10.6 mV (tt) and +18.8 mV (ff_hot) through the sampling phase, and +1.3-1.5 mV at the
end of the integrate phase (doc/failures.md, entry 56). cm_loop_hold reads 0.591 V at ff_hot
because the static cmloop bench holds c2b high, which turns the dummies on, and their gate leakage
enters vcmfb through the bench's 100 Mohm refresh model (0.6005 V with c2b low). bias, clkgen and
the macro have configurations of their own, all SIGNOFF PASS in the same run: bias_settle
81-99 ns and bias_current 35.9-38.0 uA on bias alone; the clock rows on clkgen alone with scnet's
schematic as its load (non-overlap 2.32-4.48 ns, lag 1.21-2.83 ns, 8.4 uA).

### Drawn blocks

Sizes and device counts from the layout scripts' logs, wiring from signoff's extraction, and the
two kit rules from layout/kit_rules.py on each block's GDS (the space beside a wide line over a
parallel run above 1 um: at least 0.22 um on Metal1, 0.24 um on Metal2-5).

| block | size | devices | wiring | LU.b tie distance | space beside a wide line (Metal1 / Metal2-5) | sign-off |
|---|---|---|---|---|---|---|
| core (layout/core.tcl) | 114.14 x 139.90 um, 15968 um2 | 73 placed, 188 fingers, 58 simulated | 801.6 fF | 4.85 um (<= 20) | 0.270 / 1.400 um | core.toml: DRC, LVS, gain at four corners, layout fault caught |
| scnet (layout/scnet.tcl) | 348.46 x 81.72 um, 28476 um2 | 62 placed, 162 fingers, 62 simulated | 1357.4 fF | 4.85 um | 0.270 / 1.400 um | scnet.toml: DRC, LVS, switch_tau at four corners, layout fault caught |
| bias (layout/bias.tcl) | 50.40 x 45.90 um, 2313 um2 | 29 placed, 21 simulated | 138.8 fF | 4.90 um | 0.270 / 0.550 um | bias.toml: DRC, LVS, bias_settle and bias_current at four corners |
| clkgen (layout/clkgen.tcl) | 117.04 x 56.23 um, 6581 um2 | 108 | 509 fF | 2.05 um | 0.270 / 1.400 um | clkgen.toml: DRC, LVS, the eight clk rows at four corners |
| wake_seq (flow/) | 30.72 x 34.02 um die, 1045 um2 | 20 cells with devices, 97 fill | | | | flow rows; drawn and simulated alike (netlist_differences 0) |
| macro (layout/integrator.tcl) | 355.19 x 255.62 um, 90794 um2 | 516 (LVS), 727 fingers, 485 simulated | 3548 fF (1000 fF of top wiring) | 4.90 um | 0.220 / 0.300 um | macro.toml: DRC, LVS, LEF, settle at four corners on the flat extraction, top fault caught |

The core's NCA gate nets now end on Metal5 spines beside the axis, which took gp_p/gp_n from
75/85 to 44/51 fF of wiring and the phase margin from 52.8 to 59.9 deg at its worst. The core's
input wiring still differs by about 10 fF between inp and inn (doc/failures.md, entry 37).

scnet holds Cs and Ci as equal 25.77 um units in one row (Ci Cs Ci a side, mirrored, a dummy at
each end), so each side's Cs/Ci has zero first-order sensitivity to a linear gradient in x and y;
the two sides' centroids are 86.9 um apart (doc/scnet.md). Printed by the switch bench from the
extraction:

| figure (p / n side) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs (pF) | 0.9994 / 0.9992 | 1.0996 / 1.0994 | 1.0998 / 1.0998 | 0.8997 / 0.8995 |
| Ci (pF) | 2.0047 | 2.2036 | 2.2044 | 1.8059 |
| Cs/Ci | 0.4985 / 0.4984 | 0.4990 / 0.4989 | 0.4989 / 0.4989 | 0.4982 / 0.4981 |
| summing node's parasitic Cp (fF) | 61.1 / 60.8 | 61.7 / 61.5 | 62.1 / 61.9 | 60.5 / 60.3 |
| beta = Ci / (Ci + Cs + Cp), without the OTA's input | 0.6540 | 0.6549 | 0.6549 | 0.6529 |

### Macro

![the macro](doc/macro_layout.png)

scnet runs along the bottom edge, the core stands above it mirrored (so that its inputs land over
scnet's summing-node tracks), bias sits on the core's right, and clkgen with the sequencer above
it on the core's left. Metal4 tracks in a 30 um channel between scnet and the rest join the
blocks, with VDDA and VSS between the analog tracks and the phases (doc/macro.md). The outline is
355.19 x 255.62 um with its origin at the lower left; every pin is 0.3 um wide on the outline:

| pin | layer | side | position (um) |
|---|---|---|---|
| dfb, vddd, vrefn, vrefp, vcmo, vcmi, vdda, vss, inp, outp | Metal3 | bottom | x = 6.28, 10.48, 11.18, 11.88, 12.58, 13.28, 13.98, 14.68, 16.08, 17.48 |
| outn, inn | Metal3 | bottom | x = 340.44, 341.84 |
| ibias | Metal3 | top | x = 243.88 |
| pd, clk, ready | Metal4 | left | y = 175.40, 176.10, 176.80 |

The views for a chip's top level are build/layout/integrator.gds and .lef (made by `make`),
ip/integrator.v (Verilog black box) and ip/integrator.sym (xschem symbol); the SPICE subcircuit
is ip/integrator.spice.

### Faults

Six planted faults, each a patch under tests/faults/ applied to a copy, were all caught by the
faults checks of the same run:

| fault | slip | caught by |
|---|---|---|
| cm_device_on_nca_input | the CM devices' drains on the NCA inputs, schematic and layout alike | cm_loop_hold (integrator) |
| tail_half_width | the input pair's tail at half width, both views | model_ipeak (integrator) |
| ready_one_edge_early | READY from the rst flop | logic_bench (integrator) |
| pair_finger_wrong_side | a pair finger drawn on the other side | LVS (core) |
| ci_unit_other_side | one Ci unit drawn on the other side's summing node | LVS (scnet) |
| phase_straps_swapped | the top's c1 and c1b straps swapped at the core | LVS (macro) |

### Robustness

The benches' stimulus holds the time step to about 0.14 ns for 16 ns after every logic edge
(the step pacer, benches/patterns.py). This removed the one cause of the "timestep too small ...
trouble with node clk" stops (doc/failures.md, entry 44), and top no longer needs a node shunt.
The cm bench ran at its three corners with three further seeds (6, 7, 8), and the settle deck with
1 and 20 pF a side at ff_hot and ss_cold: all 289 runs ran to their end (doc/robustness.md, on
c27c797 with scnet as a schematic). The worst mismatch range there was -16.6..+21.2 mV (ff_hot,
seed 6), inside +-25 mV.

### Thinnest margins

- Phase margin at ff_hot, 1 pF, -20 C: 10.1 deg (60.1 against 50), in the integrate phase.
- Gain at ss_hot: 4.2 dB.
- The clock generator's PD leakage at ff_hot: 40 against 50 nA.
- The plate-phase lag at ss_cold: 2.75 against 3 ns; the non-overlap at ss_cold: 4.71 against
  5 ns, and its minimum at ff_hot: 2.35 against 2 ns.
- The output common mode at the end of the sampling phase at ss_cold: -15.1 mV at mean - 3 sigma
  against -25 mV; at the end of the integrate phase at ff_hot: +16.1 against +25 mV.
- The CM drift at ss_hot: 0.29 against 0.5 mV on the nominal sample. Mismatch samples drifted up
  to 0.70 mV before the c2 dummies (doc/robustness.md, seed 6), which no row judges.
- slew_fom misses its stretch aim (0.64-0.80 against 1): D's drain sits about 0.2 V from the rail
  for the gain row, which caps the NCA's peak current (doc/failures.md, attempts on limits).

### CI time

That `.ci/run` took **71.0 min** of wall time on 8 cores and **467 CPU-min** (user 27895 s, system
139 s, from /usr/bin/time around it; `../shared` beside the clone, so the lock checks ran), against
the 30 min and 200 CPU-min that the whole run may take. The specification's configurations
(integrator 412.6, clkgen 15.3, scnet 1.7, core 0.6 and bias 0.3 CPU-min) took 430 CPU-min against
at most 150. Both misses stand in signoff/pending, with four recorded attempts on the CPU time
(doc/failures.md, attempts on limits); the cm bench's 94 runs are 9702 s of it. The macro's
configuration took 30.3 CPU-min (settle, 1818 s at four corners); the rest (the build with the
OpenROAD flow, the tests, DRC, LVS, extraction and the planted faults' runs) about 380 CPU-s.
This machine (Intel Xeon at 2.00 GHz, 8 cores) takes about 2.4 times the CPU time per run of the
machine that ran 806efa8 (193 CPU-min and 29.7 min then): the cm bench's nominal run at tt takes
117 s here alone on the commit before the c2 dummies and 111 s on a57b2bd, against about 43 s a
run in that record, and every bench's time rose by about the same factor.
Per bench and corner below, the sum of each run's elapsed time (one thread a run, from the file
times of its run folder: run.log.cmd or command.log.cmd written, run.log or command.log last
written), which stands for its CPU time while no more runs than cores go at once.

| bench (configuration) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cm | 3304 s (31 runs) | 3140 s (31) | 84 s (1) | 3174 s (31) |
| wakeup | 793 s | 758 s | 728 s | 802 s |
| settle, overload, top | 485, 303, 363 s | 484, 310, 364 s | 467, 278, 342 s | 503, 318, 380 s |
| settle (macro, flat extraction) | 453 s | 464 s | 438 s | 463 s |
| qinj, model, clkgen, startup | 285, 314, 240, 262 s | 282, 275, 234, 251 s | 276, 286, 242, 223 s | 296, 277, 253, 256 s |
| clkgen (clkgen.toml) | 233 s | 229 s | 222 s | 235 s |
| top_tt, active, pd | 726, 347, - s | - | - | -, -, 669 s |
| seq, slew, pm (10 runs), ron | 115, 94, 92, 26 s | 118, 81, 72, 26 s | 125, 68, 75, 24 s | 108, 93, 73, 24 s |
| gain, thd, ota_op, bias, ota_fit, cmloop (2 runs) | 14, 10, 7, 5, 5, 3 s | 15, 12, 7, 6, 5, 4 s | 8, 8, 6, 5, 4, 3 s | 9, 10, 5, 4, 4, 4 s |

The small-step bench (benches/step.sp, 20 mV steps, the overshoot and the margin it implies) and
the noise estimate run outside CI; step takes 85 s a run at ss_cold.

### Crossings

`make crossings` last ran at commit c203111, before scnet was drawn and the core re-routed
(doc/crossings.md: all 48 runs ran and every row held). It was not run again for this layout.

![whole integrator, two bursts at tt](doc/top_tt.png)

## Commands

    make            build: the sequencer through the OpenROAD flow (flow/, ~1 min) to its routed GDS
                    and netlist, and that netlist's SPICE (build/rtl/), the benches' stimulus, the
                    drawn blocks' GDS (build/layout/NAME.gds, their figures printed) and the
                    netlists that the benches simulate for them (signoff's extraction with each
                    device's fingers merged, build/layout/*_merged.spice), the macro (make macro),
                    and the OTA's Verilog-A model compiled by OpenVAF (build/model/ota.osdi)
    make macro      the macro's GDS and LEF (build/layout/integrator.gds and .lef), the kit's two
                    measured rules over it (layout/kit_rules.py), its flat extraction with fingers
                    merged and the decks' wired netlist (build/layout/integrator_wired.spice)
    make layout-png the pictures of the drawn blocks and the macro, doc/*_layout.png (KLayout's
                    Python module)
    make sim        the whole integrator at the typical corner (bench top_tt), its figures printed
    make check      the test command: build, the measurement code's tests, then `signoff run` whole
                    on each configuration in signoff/ (.ci/run calls it)
    make logic      the sequencer's self-checking bench and reset test in Icarus, on its RTL and on
                    the flow's gate netlist (bench logic: rtl/tb/)
    make flow       the figures of the build's flow run: violations, slack at the slow and fast
                    corners with a 5 % derate, and the routed cells against the simulated ones
                    (bench flow: flow/run.sh)
    make crossings  outside CI (make check does not call it): each block's shortest bench at the
                    crossings of crossings/integrator.toml, one `signoff sim` run at a time (~20 min),
                    judged by meas/judge_crossings.py against the rows of signoff/*.toml into
                    doc/crossings.md; fails when a row misses or a run fails
    make plots      outside CI: the datasheet's plots doc/top_tt.png (doc/plot_top.py), settle.png,
                    gain.png, loop_gain.png, cm.png, wakeup.png and noise.png (doc/plots.py) from a
                    signoff spec folder (SPEC=..., RUN=
                    the run's name for the titles), with its own gain sweep over temperature at ss,
                    1.08 V and the noise estimate (benches/noise.sp, no row) at the four corners

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45, OpenVAF, Yosys with read_slang, Magic, Icarus Verilog, the OpenROAD flow under $FLOW_HOME (with
OpenROAD and KLayout), Python with KLayout's module and NumPy (the layout scripts ports.py and
kit_rules.py; .ci/run installs them with pip) and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with
one line; only **SIGNOFF PASS** is signed off. While rows or parts of its own are listed in
`signoff/pending` (each with its figure and reason), the best it can say is SIGNOFF OPEN. The
project's own entries there (today the CI time) are printed by `make signoff` and judged by no
check.

Layout of the project: `ip/` blocks (and the macro's port views: integrator.v, a Verilog black
box, and integrator.sym, an xschem symbol), `layout/` the drawn blocks' scripts on the primitives
of draw.tcl, the top's script integrator.tcl with ports.py, kit_rules.py and wire_loads.py, and
the finger merge of the extractions, `rtl/` the sequencer (its logic bench in `rtl/tb/`), `flow/` its OpenROAD settings,
constraints and script, `benches/` ngspice decks (their
stimulus in `benches/stim/`, written by `benches/patterns.py`), `model/` the OTA's Verilog-A model (ota.va, with core_va.spice that
puts it in the core's place) and the second-order loop model (loop2.py), `meas/`
the measurement code that a deck's `meas` cannot do, with its tests in `tests/` (their own input
files in `tests/cases/`, the planted faults' patches in `tests/faults/`), `signoff/` the
configurations (integrator; core, scnet, bias and clkgen each alone; the macro), the copied locked limits, the other configurations' own limits and the pending list, `crossings/` the configuration of the
crossings (no rows of its own: it is no sign-off), `doc/` the datasheet (doc/datasheet.md), the
review table (doc/design_review.rst), design failures (doc/failures.md), the drawn blocks' and
the macro's notes (doc/scnet.md, bias.md, clkgen.md, sequencer.md, macro.md), the robustness runs (doc/robustness.md), the crossings' table
(doc/crossings.md) and plots.
