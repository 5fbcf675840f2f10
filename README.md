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
| bias | ip/bias.spice | 10 uA diode, cascode-bias stacks, ibcm from a cascoded copy of the tail; every leg gated in PD |
| scnet | ip/scnet.spice | bottom-plate sampling switches, Cs, Ci, the DAC switches, the DFB latch, reset ties |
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

RESULTS_TABLE

## Commands

    make            build: the sequencer's gate netlist and its SPICE (build/rtl/), the benches' stimulus
    make sim        the whole integrator at the typical corner (bench top_tt), its figures printed
    make check      the test command: build, the measurement code's tests, then `signoff run` whole
                    on each configuration in signoff/ (.ci/run calls it)

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45, Yosys with read_slang and the IHP SG13G2 kit under $PDK_ROOT. `signoff run` ends with
one line; only **SIGNOFF PASS** is signed off. While rows or parts are listed in
`signoff/pending` (each with its figure and reason), the best it can say is SIGNOFF OPEN.

Layout of the project: `ip/` blocks, `rtl/` the sequencer, `benches/` ngspice decks (their
stimulus in `benches/stim/`, written by `benches/patterns.py`), `model/` the loop model, `meas/`
the measurement code that a deck's `meas` cannot do, with its tests in `tests/`, `signoff/` the
configuration, the copied locked limits and the pending list, `docs/` the review table
(docs/review.md), design failures (docs/failures.md) and plots.
