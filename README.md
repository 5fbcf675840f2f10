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
`ip/`, with estimated wire loads; the sequencer is SystemVerilog (`rtl/`) synthesised with Yosys.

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
| core | ip/core.spice | ota + cmfb + the vbcm replica: the block to be drawn |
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
a clean clone on 2026-12-25 (per-corner values read from its run folders under build/signoff/), at
the corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C), ff_hot (ff, 1.32 V,
85 C). Rows not yet met or not yet built are in `signoff/pending`, so the run ends SIGNOFF OPEN.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| settle: error 100 ns after a 0.6 V step | <= 0.1 % | 0.00024 % | 0.0038 % | 0.00009 % | settle (whole circuit) |
| time to settle within 0.1 % | (figure) | 54 ns | 75 ns | 44 ns | settle |
| gain: lowest OTA DC gain over +-0.3 V | >= 50 dB | 56.3 dB | 50.02 dB | 57.9 dB | gain |
| pm: phase margin, 1-20 pF, worst of both phases | >= 50 deg | 58.2 deg | 58.8 deg | 57.1 deg | pm |
| wakeup: PD falling to the first settled phase | <= 2000 ns | 1100 ns | 1100 ns | 1100 ns | wakeup (whole circuit, two initial states) |
| pd_current, clock stopped | <= 1 uA | | | 0.33 uA | pd (whole circuit) |
| active_current at 4 MHz | <= 360 uA | 153 uA | | | active (whole circuit) |
| cm_mismatch: output CM - 0.6 V, mean +- 3 sigma of 30 | +-25 mV | -17.8..+9.8 mV | -13.9..+12.3 mV | -23.0..+6.3 mV | cm (blocks, no sequencer) |
| function_tt: two bursts, worst error against the ideal | <= 2 % | 0.14 % | | | top_tt (whole circuit) |
| function: one burst at the working references | <= 2 % | 0.11 % | 0.068 % | 0.23 % | top (whole circuit) |
| cm_loop: CM loop phase margin, 1 and 20 pF | >= 45 deg | 122 deg | 119 deg | 127 deg | cmloop |
| startup: first wake-up from every node at 0 V | <= 10 us | 0.1 us | 0.1 us | 0.1 us | startup (blocks + sequencer) |
| slew_fom (stretch) | >= 1 V/us*pF/uW | 0.62 | 0.57 | 0.63 | slew: missed, printed |
| model_settle, thd (stretch) | | not built | | | the Verilog-A model: pending |
| logic_bench, logic_reset, flow rows | | not built | | | the sequencer's bench and flow: pending |

The project's own rows (architecture budgets and review tests), same run: OTA Gm 0.93-1.03 mS
(>= 0.8), OTA quiescent 114 uA at tt (<= 180), D_p/D_n match 1.20 / 0.26 / 2.83 % (<= 1: missed,
pending), bias settling 57-77 ns (<= 500) at 30-35 uA (<= 40), worst switch time constant 1.62 ns
at ss_cold (<= 2), switch charge injection 0.07-0.13 mV (<= 0.5), non-overlap 2.49-4.28 ns (2-5),
plate-phase lag 1.19-2.60 ns (1-3), clock generator 4.4 uA at tt (<= 30) and 40 nA in PD at
ff_hot (<= 50), no integrator phase during reset, rst released on the 4th CLK edge after PD falls
(3.00 periods from the first) and set 0.5-0.8 ns after PD rises, CM drift over the cm bench's last
cycle 0.09-0.10 mV (<= 0.5), wake-up step error from READY on 0.008-0.010 % (<= 0.1).
Thin margins to widen next: gain at ss_cold (0.02 dB: the PMOS output cascode runs out of
headroom at +0.15 V a side) and cm_mismatch at ff_hot (2 mV).

Outside CI, `make crossings` ran each block's shortest bench (gain, cmloop, bias, ron, clkgen, with
qinj and pm) once at four crossings of the specification's ranges that its corners leave out: ff
at 1.08 V and 85 C; ff at 1.32 V and -20 C; ss at 1.08 V and -20 C with the best-case passives;
ff at 1.32 V and 85 C with the worst-case passives (doc/crossings.md, generated by that run, from
the schematic, 2026-12-25). No run failed. One row misses: gain at ff, 1.08 V, 85 C, 43.6 dB
(>= 50; 52.9 dB at zero output), where the PMOS output cascode keeps 0.11 V at +0.15 V a side; it
is listed in signoff/pending. Thinnest of the rest: gain 50.02 dB at ss, 1.08 V, -20 C with bcs
passives, pm 54.6 deg at ff, 1.32 V, -20 C (1 pF, sampling phase).

![whole integrator, two bursts at tt](doc/top_tt.png)

## Commands

    make            build: the sequencer's gate netlist and its SPICE (build/rtl/), the benches' stimulus
    make sim        the whole integrator at the typical corner (bench top_tt), its figures printed
    make check      the test command: build, the measurement code's tests, then `signoff run` whole
                    on each configuration in signoff/ (.ci/run calls it)
    make crossings  outside CI (make check does not call it): each block's shortest bench at the
                    crossings of crossings/integrator.toml, one `signoff sim` run at a time (~20 min),
                    judged by meas/judge_crossings.py against the rows of signoff/*.toml into
                    doc/crossings.md; fails when a row misses or a run fails

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45, Yosys with read_slang and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with
one line; only **SIGNOFF PASS** is signed off. While rows or parts are listed in
`signoff/pending` (each with its figure and reason), the best it can say is SIGNOFF OPEN.

Layout of the project: `ip/` blocks, `rtl/` the sequencer, `benches/` ngspice decks (their
stimulus in `benches/stim/`, written by `benches/patterns.py`), `model/` the loop model, `meas/`
the measurement code that a deck's `meas` cannot do, with its tests in `tests/`, `signoff/` the
configuration, the copied locked limits and the pending list, `crossings/` the configuration of the
crossings (no rows of its own: it is no sign-off), `doc/` the review table (doc/design_review.rst), design
failures (doc/failures.md), the crossings' table (doc/crossings.md) and plots.
