# wispintegrator: first integrator of a switched-capacitor delta-sigma modulator, IHP SG13G2

## The IP

A hard macro for a wearable biosignal chip: the first, fully differential switched-capacitor
integrator of a delta-sigma modulator, at 1.2 V (1.08-1.32 V), a 4 MHz two-phase clock and -20 to
85 C. It samples INP - INN on Cs = 1 pF a side and in the integrate phase moves the charge onto
Ci = 2 pF against a 1-bit DAC chosen by DFB: y[n] = y[n-1] + 0.5 (Vin - Vdac) each clock, into the
next stage's 2 pF. The amplifier is a Type-II class-AB single-stage OTA after "Class-AB
Single-Stage OpAmp for Low-Power Switched-Capacitor Circuits" (Sutula, Dei, Teres and
Serra-Graells, 2015): two complementary non-linear current amplifiers, each a cross-coupled pair
with split, self-biased crossing devices (A/B/C/D = 4/3/1/2 a cell), steer the class-AB current
into cascoded output devices, with no compensation. A switched-capacitor CMFB holds the output
common mode at VCMO. Power-down (PD) stops everything; a five-flop wake-up sequencer on
sg13g2_stdcell releases the reset and raises READY. Every block is drawn in Magic from the kit's
device generators (the core with a common-centroid input pair, scnet with a gradient-free Cs/Ci,
bias and the clock generator with matched, mirrored halves), the sequencer is routed by the
OpenROAD flow, and the macro is one GDS and LEF of 355.19 x 255.62 um. Every figure of a bench
that holds a block comes from its extraction, with the top wiring's extracted loads.

```
 IBIAS 10uA -> [bias] -vbn,vbcn,vbcp,ibcm-> [core: ota + cmfb + vbcm replica] ---- OUTP/OUTN -> next stage (2 pF)
 PD ---------+-> (every leg gated)              ^ vinp/vinn  ^ c1,c2, rst  ^
             |                                  |            |             |
 INP/INN ----|----------------------------> [scnet: TG switches, Cs, Ci, DAC, DFB latch, reset ties] <- VCMI, VCMO, VREFP/N
 DFB --------|--------------------------------------^ p1,p1d,p2,p2d (+bar), rst
 CLK 4 MHz --+-> [wake_seq] -rst-> [clkgen] --------+----> c1,c2 (CMFB phases, also in reset)
             +-> (pd, clk)  -READY (pin)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.08-1.32 V | analog supply: OTA, CMFB, bias, switches |
| VDDD | supply | 1.08-1.32 V (as VDDA) | clock generator, sequencer, DFB latch |
| VSS | ground | 0 V | one ground for both supplies |
| INP, INN | in | 0.6 V common mode, up to +-0.11 V differential peak at the working references | integrator input, sampled in p1 onto Cs |
| OUTP, OUTN | out | 0.6 V +- 0.15 V a side (+-0.3 V differential) | integrator output; drives the next stage's 2 pF a side, connected in the integrate phase (p2) and reset to 0.6 V in the sampling phase (p1) |
| VCMI | in, reference | 0.75 V | the OTA's input common mode (Cs top plates in p1, the summing nodes in reset) |
| VCMO | in, reference | 0.6 V | the output common mode that the CMFB holds |
| VREFP, VREFN | in, reference | 0.71 / 0.49 V working (0.9 / 0.3 V for a 0.6 V step) | the DAC's levels |
| DFB | in, logic (VDDD) | | feedback bit: latched in p1, held through p2 (VREFP on the P side when 1) |
| IBIAS | in, current | 10 uA into the pin | bias reference (counted as supply current) |
| CLK | in, logic (VDDD) | 4 MHz, 50 % | p1 (sampling) while CLK is high, p2 (integrate) while low |
| PD | in, logic (VDDD) | | 1 = power-down, asynchronous; hold at 1 from power-on until VDDA and VDDD are within 1.08-1.32 V |
| READY | out, logic (VDDD) | | 1 = the integrate phases are valid |

The macro's outline is 355.19 x 255.62 um (90794 um2), origin at the lower left. Each pin is
0.3 um of metal ending on the outline; the GDS and LEF names are lower case.

| pin | layer | side | position (um) |
|---|---|---|---|
| DFB | Metal3 | bottom | x = 6.28 |
| VDDD, VREFN, VREFP, VCMO, VCMI | Metal3 | bottom | x = 10.48, 11.18, 11.88, 12.58, 13.28 |
| VDDA, VSS, INP, OUTP | Metal3 | bottom | x = 13.98, 14.68, 16.08, 17.48 |
| OUTN, INN | Metal3 | bottom | x = 340.44, 341.84 |
| IBIAS | Metal3 | top | x = 243.88 |
| PD, CLK, READY | Metal4 | left | y = 175.40, 176.10, 176.80 |

## Electrical characteristics

Corners: tt (tt, 1.2 V, 27 C); ss_cold (ss, 1.08 V, -20 C, worst-case passives); ss_hot (ss,
1.08 V, 85 C, worst-case passives); ff_hot (ff, 1.32 V, 85 C, best-case passives). Unless a line
says otherwise every figure is from **the whole run**: `signoff run` of every configuration in
signoff/ made by `.ci/run` on a clean clone of commit a57b2bd on 2026-12-26.
Source: **extracted** = every drawn block's extraction (capacitance, fingers merged), the
sequencer's routed netlist and the top wiring's loads from the macro's extraction; **macro** =
the macro's flat extraction (signoff/macro.toml);
**schematic** = the OTA's schematic (ota_op's device probes) or schematics only; **model** = the
OTA's Verilog-A model.

| parameter | condition | limit | typical (tt) | worst (corner) | source, bench |
|---|---|---|---|---|---|
| settling error 100 ns into the integrate phase | 0.6 V differential step, both ways | <= 0.1 % | 0.0018 % | 0.0037 % (ss_hot) | extracted, settle; macro: 0.0018 % at tt, 0.0038 % (ss_hot) |
| time to settle within 0.1 % | the same, slower of both steps | (figure) | 45.5 ns | 71.9 ns (ss_hot) | extracted, settle |
| OTA DC gain | over +-0.3 V differential output | >= 50 dB | 58.3 dB | 54.2 dB (ss_hot) | extracted, gain; the same row in core.toml |
| phase margin | integrator feedback, 1-20 pF a side, both phases, -20 and 85 C | >= 50 deg | 64.7 deg | 60.1 deg (ff_hot, 1 pF, -20 C) | extracted, pm |
| sampling-phase margin | p1 at its real load, -20 and 85 C | >= 45 deg (own) | 67.2 deg | 59.0 deg (ff_hot, 85 C) | extracted, pm |
| common-mode loop phase margin | 1 and 20 pF | >= 45 deg | 123.6 deg | 119.5 deg (ss_hot, 20 pF) | extracted, cmloop |
| wake-up | PD falling to the first integrate phase within 0.1 % | <= 2000 ns | 1100 ns | 1100 ns (all) | extracted, wakeup (two initial states) |
| error of the phase that ends as READY rises, and later | against the steady-state step | <= 0.1 % (own) | 0.027 % | 0.042 % (ss_cold) | extracted, wakeup |
| first start-up | every node at 0 V, until the OTA current and the output CM settle | <= 10 us | 0.85 us | 0.85 us (ss_cold) | extracted, startup |
| power-down current | clock stopped low or high | <= 1 uA | | 0.39 uA (ff_hot, the row's corner) | extracted, pd |
| active current | 4 MHz, VDDA + VDDD + IBIAS | <= 360 uA | 165 uA (142 + 13.2 + 10.0) | (tt only) | extracted, active |
| output common mode - 0.6 V, end of the integrate phase | untrimmed, mean +- 3 sigma of 30 mismatch samples, with that next stage | +-25 mV | -6.9..+14.8 mV | -7.3..+16.1 mV (ff_hot) | extracted, cm |
| output common mode - 0.6 V, end of the sampling phase | the same, 0.5 ns before CLK falls, with that next stage | +-25 mV | -10.5..+10.5 mV | -15.1..+4.4 mV (ss_cold), -6.2..+16.7 mV (ff_hot) | extracted, cm |
| output common mode, nominal sample | no mismatch, end of the integrate / sampling phase, with that next stage | (figure); +-25 mV at ss_hot (own) | +3.7 / -0.1 mV | +4.1 / +5.0 mV (ff_hot), +2.8 / -5.5 mV (ss_cold) | extracted, cm |
| function, one burst | worst step error against the ideal integrator, as a share of 0.6 V | <= 2 % | 0.12 % | 0.20 % (ff_hot) | extracted, top |
| function, two bursts | the same with the sequencer's second wake-up | <= 2 % | 0.19 % | (tt only) | extracted, top_tt |
| OTA transconductance | at its operating point | >= 0.8 mS (own) | 1.08 mS | 0.90 mS (ss_hot) | schematic, ota_op |
| OTA quiescent current | VDDA | <= 180 uA (own) | 113 uA | (tt only) | schematic, ota_op |
| D_p/D_n match | class-A copy balance | <= 1 % (own) | 0.47 % | 0.77 % (ss_cold) | schematic, ota_op |
| slew figure of merit | SR x 20 pF / (OTA quiescent power) | >= 1 V/us pF/uW (stretch) | 0.74 | 0.65 (ss_hot): missed | extracted, slew |
| differential slew rate | 20 pF a side | (figure) | 5.1 V/us | 3.9 V/us (ss_hot) | extracted, slew |
| THD | 0.6 Vpp differential output, 93.75 kHz, harmonics 2-5 | <= -60 dB (stretch) | -98.7 dB | -86.6 dB (ff_hot) | model, thd |
| model against transistors | time to 0.1 %, the worse of both steps, each against its own | <= 10 % | 1.17 % | 1.17 % (tt) | model and extracted, model |
| bias current | with the 10 uA reference | <= 40 uA (own) | 37.2 uA | 38.0 uA (ff_hot) | extracted, bias |
| bias settling | every line within 1 % after PD falls | <= 500 ns (own) | 94 ns | 108 ns (ss_hot) | extracted, bias |
| switch time constant | worst switch with its capacitor, over its node's voltage, through scnet's ports | <= 2 ns (own) | 0.91 ns | 1.57 ns (ss_cold) | extracted, ron |
| charge injection | differential, output-referred per cycle | <= 0.5 mV (own) | 0.22 mV | 0.27 mV (ss_hot) | extracted, qinj |
| non-overlap of the phases | | 2-5 ns (own) | 3.03-3.20 ns | 2.35 ns (ff_hot), 4.71 ns (ss_cold) | extracted, clkgen |
| lag of the plate-side phases | p1d after p1, p2d after p2 | 1-3 ns (own) | 1.64-1.76 ns | 1.22 ns (ff_hot), 2.75 ns (ss_cold) | extracted, clkgen |
| clock generator current | 4 MHz / in PD | <= 30 uA / <= 50 nA (own) | 11.2 uA / 1.6 nA | 40 nA in PD (ff_hot) | extracted, clkgen |
| sequencer | rst release, periods from the first CLK edge after PD falls / rst after PD rises | 3-4.05 / <= 5 ns (own) | 3.004 / 0.64 ns | 3.006 / 0.97 ns (ss_cold) | routed netlist, seq |
| sequencer logic | self-checking bench (11611 checks, RTL and netlist) / unknown outputs after reset | 0 / 0 | 0 / 0 | | RTL and gate netlist, logic |
| sequencer layout | violations / setup / hold slack, slow and fast, 5 % derate | 0 / >= 0 / >= 0 ns | 0 / 0.48 / 0.081 ns | | OpenROAD flow, flow |
| overload recovery | after 8 cycles past range with DFB held | <= 0.1 % (own) | 0.0096 % | 0.019 % (ss_hot) | extracted, overload |

With a fixed 2 pF a side in place of that next stage, the output common mode at the end of the
sampling phase fails +-25 mV at ff_hot under mismatch.

The locked limits and the project's own rows (marked own) are in signoff/; every row of the
specification is met at every corner except the stretch row slew_fom (printed, gating nothing).

## The OTA's model (model/ota.va)

A differential transconductor with an ideal common-mode output at VCMO, written as its equations:
each output carries i = I_peak x / (1 + |x|^knee)^(1/knee), x = (Gm/2) v_id / I_peak, delayed by
the NCA as 1 / (1 + tnd s + tnd2^2 s^2) (the two-pole fit of the transistors' gm(f) up to three
times the loop's crossover, real or complex poles alike); an output conductance that gives
A0 = Gm r_out at v_od = 0, falling as 1 / (1 + |v_od / v_sw|^n_sw) toward the swing limits; C_out
a side and C_in between the inputs. The model bench fits these at each corner through the
extracted core (benches/ota_fit.sp, outputs held at +-0.3 V where the 0.6 V steps end) and runs
both stretched settling steps with the transistors and with the model in their place; the row
judges the worse step, each against the transistors' own. Fitted parameters (the whole run,
bench model):

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gm (mS) | 1.077 | 1.163 | 0.895 | 0.964 |
| I_peak (uA a side) | 61.4 | 59.0 | 55.0 | 60.9 |
| knee | 2.60 | 2.16 | 1.76 | 2.48 |
| A0 (dB) | 58.75 | 59.51 | 56.36 | 53.74 |
| v_sw (V) | 0.878 | 0.469 | 0.389 | 0.879 |
| n_sw | 2.75 | 6.05 | 5.45 | 2.90 |
| tnd (ns) | 2.057 | 1.883 | 2.207 | 2.301 |
| tnd2 (ns) | 0.921 | 0.850 | 0.992 | 1.002 |
| C_out (fF a side) | 100.4 | 101.5 | 102.0 | 98.8 |
| C_in (fF) | 24.3 | 24.7 | 23.7 | 24.0 |
| time to 0.1 %, rising step, transistors / model (ns) | 44.45 / 44.47 | 60.92 / 60.91 | 70.35 / 69.95 | 32.11 / 32.45 |
| time to 0.1 %, falling step, transistors / model (ns) | 45.03 / 44.50 | 61.32 / 60.92 | 70.96 / 70.16 | 32.71 / 32.52 |
| deviation, rising / falling (%) | 0.03 / 1.17 | 0.01 / 0.66 | 0.58 / 1.14 | 1.04 / 0.57 |
| settle_dev_pct (the row, the worse) | 1.17 | 0.66 | 1.14 | 1.04 |

## Operation

- **Power-down.** PD = 1 sets rst at once (0.5-0.9 ns), holds the integrator's phases low, ties
  OUTP/OUTN to VCMO and the summing nodes to VCMI, gates every bias leg off and keeps the CMFB's
  capacitors precharged; the supply current is then the power-down current of the table above.
  The clock may stop high or low.
- **Wake-up and READY.** After PD falls, rst falls on the 4th rising CLK edge (two synchroniser
  flops and a count), so the first phases are whole; READY rises on the 5th, at the end of the
  first integrate phase, 1.1 us after PD falls at every corner. Every integrate phase from READY on
  is within 0.1 % of its steady-state step (0.042 % at worst, ss_cold). The Cs top plates are tied
  to VCMI in reset, so the first sampling phase starts from the same plate level as every later
  one. PD must be high while the supplies come up. READY is valid only after PD falls with both
  supplies in range. With PD held low through a slow supply ramp, READY rises during the ramp and
  the steps after it are wrong, so this case fails.
- **DFB timing.** DFB may change right after the CLK edge that ends an integrate phase (the benches
  change it 0.3 ns after): the macro latches it while p1 is high and holds it through p2 and the
  plate-side p2d.
- **References.** In a second-order 1-bit loop the first integrator swings to 1.36 x (VREFP -
  VREFN) for an input of half the DAC level (model/loop2.py), so the working references are
  0.71/0.49 V (0.22 V) with the input up to +-0.11 V differential peak, keeping the output within
  +-0.3 V. The 0.9/0.3 V references serve the 0.6 V full-scale settling step.
- **Overload.** Driven past its range for 8 cycles with DFB held, the integrator recovers without
  latching: the steps are within 0.020 % again from the first phase back inside +-0.3 V, and the
  OTA current returns to within 0.1 % of quiescent.

## Noise (an estimate)

ngspice has no periodic noise analysis, so this is an estimate: `.noise` on the extracted core in
its integrate-phase network (benches/noise.sp) for the OTA, plus the switches' kT/C, 4kT/Cs a
sample, combined over the band with an oversampling ratio of 2000 (run: `signoff sim
signoff/integrator.toml noise` at the four corners, made by `make plots` at commit a57b2bd, the
whole run's; no row judges it).

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| OTA input noise density at 1 Hz / 1 kHz / 1 MHz (nV/rtHz) | 19167 / 600 / 24.1 | 18070 / 572 / 22.3 | 22445 / 711 / 28.8 | 20603 / 626 / 26.3 |
| kT/C a sample, sqrt(4kT/Cs) (uV) | 128.7 | 118.2 | 140.6 | 140.6 |
| in-band input noise, 0.5 Hz-1 kHz (uV rms) | 53.1 | 50.1 | 62.1 | 57.1 |
| SNR for a 0.11 V peak sine (dB) | 63.3 | 63.8 | 62.0 | 62.7 |

The band is dominated by the OTA's 1/f noise (corner near 1 MHz; a one-off reading of the
devices' contributions at tt gave about 39 % from the input pair and 45 % from the PMOS NCA's
diode and copy devices): a biosignal front end that needs
microvolt noise needs chopping around this integrator or larger devices. No noise row exists in
the specification.

## The drawn blocks, schematic against extracted

layout/core.tcl (Magic on the kit's generators): 114.14 x 139.90 um, 15968 um2; common-centroid
input pair (ABBA over BAAB with dummies), mirrored NCA halves with A, A' and D interdigitated, the
NCA gate nets on Metal5 spines beside the axis, the CM devices with the vbcm replica, symmetric Cc
and Cr, the CMFB's c2 dummies each beside its switch; largest N+-to-tie distance 4.85 um (<= 20),
narrowest space beside a wide line 0.270 um; 801.6 fF of wiring extracted. `signoff run
signoff/core.toml`: DRC clean, LVS match, gain 54.17 dB at worst (ss_hot).

layout/scnet.tcl: 348.46 x 81.72 um, 28476 um2; Cs and Ci as equal 1 pF units in one row (Ci Cs Ci
a side, mirrored, a dummy at each end), so Cs/Ci has no first-order gradient sensitivity; each
switch beside its plate, the summing-node tracks 34 um long and mirrored; largest N+-to-tie
distance 4.85 um, narrowest space beside a wide line 0.270 um (Metal1, over a run above 1 um,
layout/kit_rules.py); 1357 fF of wiring
extracted. `signoff run signoff/scnet.toml`: DRC clean, LVS match, switch time constant 1.57 ns
at worst (ss_cold). From the extraction at tt: Cs 0.999 pF, Ci 2.005 pF, Cs/Ci 0.4985, 61 fF on
each summing node, beta 0.654 without the OTA's input (doc/scnet.md has all four corners).

layout/bias.tcl: 50.40 x 45.90 um, 2313 um2; the NMOS devices on vbn in one row with dummies,
the PMOS mirror split into halves on a common centroid, the cascode-bias stacks beside their
mirrors, the PD devices at the edge; 138.8 fF of wiring (doc/bias.md). layout/clkgen.tcl: 117.04 x
56.23 um, 6581 um2; branch 2 the mirror image of branch 1 but for three drivers sized for their
lines' loads, the branch nets on Metal5 spines, the rppd delays with EXTBlock added; 509 fF of
wiring (doc/clkgen.md). The sequencer is routed on a 30.72 x 34.02 um die (doc/sequencer.md).
Both blocks pass DRC and LVS alone and meet their rows at four corners on their extractions.

The macro (layout/integrator.tcl, doc/macro.md): 355.19 x 255.62 um, 90794 um2; 516 devices
matched by LVS; every N+ area within 4.90 um of a substrate tie; the narrowest space beside a wide
line 0.220 um on Metal1 (at least 0.22) and 0.300 um on Metal2-5 (at least 0.24), from
layout/kit_rules.py over the flattened GDS; 1000 fF of top wiring, of which 13.6 / 13.9 fF on the
summing nodes and 23.4 / 25.6 fF on the outputs.

| figure (worst of four corners) | schematic, estimated wire loads (commit 833be22) | core extracted, scnet schematic (2fbebbe) | core and scnet extracted (aa59f14) | every block extracted, top wiring loaded (806efa8) | the same with the c2 dummies (the whole run) | the macro's flat extraction (the whole run) |
|---|---|---|---|---|---|---|
| settling error at 100 ns | 0.0023 % | 0.0036 % | 0.0027 % | 0.0036 % | 0.0037 % | 0.0038 % |
| time to 0.1 % | 71 ns | 70.7 ns | 68.4 ns | 71.9 ns | 71.9 ns | 72.5 ns |
| DC gain | 54.5 dB | 54.2 dB | 54.2 dB | 54.2 dB | 54.2 dB | |
| phase margin | 59.7 deg | 52.8 deg | 59.9 deg | 60.1 deg | 60.1 deg | |
| sampling-phase margin | 62.9 deg | 54.5 deg | 59.0 deg | 59.0 deg | 59.0 deg | |
| CM loop margin | 118 deg | 120.3 deg | 120.4 deg | 120.4 deg | 119.5 deg | |
| output CM, mean +- 3 sigma, end of the integrate phase | -15.0..+13.0 mV | -15.2..+15.6 mV | -15.4..+15.6 mV | -9.4..+14.0 mV | -7.3..+16.1 mV | |
| output CM, mean +- 3 sigma, end of the sampling phase | | | | not read | -15.1..+16.7 mV | |
| CM drift over the cm bench's last cycle (nominal) | 0.145 mV | 0.435 mV | 0.40 mV | 0.38 mV | 0.29 mV | |
| READY step error | 0.0080 % | 0.059 % | 0.036 % | 0.043 % | 0.042 % | |
| charge injection | 0.13 mV | 0.13 mV | 0.33 mV | 0.27 mV | 0.27 mV | |
| slew figure of merit | 0.66 | 0.64 | 0.64 | 0.64 | 0.65 | |
| clock non-overlap / lag at worst | | | 2.47-4.42 / 1.17-2.78 ns | 2.35-4.71 / 1.22-2.75 ns | 2.35-4.71 / 1.22-2.75 ns | |

The phase margin's recovery from 52.8 to 59.9 deg comes from the core's NCA gate nets on spines
(about 30 fF less on each) and from measuring the integrate phase on scnet's own network. The
charge injection rose when scnet was drawn, because the extracted plates carry less parasitic
capacitance than the schematic's estimates. Only the settle row runs on the macro's flat
extraction; it agrees with the run on the blocks' extractions and the top's lumped loads within
1.2 ns of settling time (ss_cold). The c2 dummies raised the common mode at the end of the integrate
phase by 1.5-3 mV and took the sampling phase's down from +10.6 mV (tt) and +18.8 mV (ff_hot)
on the nominal sample (doc/failures.md, entry 56).

![drawn core](core_layout.png)
![drawn switch network](scnet_layout.png)
![drawn bias block](bias_layout.png)
![drawn clock generator](clkgen_layout.png)
![the macro](macro_layout.png)

## Plots

The whole integrator through two bursts at tt (top_tt.png), settling at each corner (settle.png),
gain against output and against temperature at 1.08 V
(gain.png), loop gain in both phases at the least-margin corner (loop_gain.png), the NCA's
transfer against the Type-II law (nca_law.png, schematic), the output common mode over the
mismatch samples at the end of each phase (cm.png), wake-up (wakeup.png), the noise estimate
(noise.png) and the layout (core_layout.png, scnet_layout.png, bias_layout.png, clkgen_layout.png,
macro_layout.png). Each plot's title names the run that made it.

![whole integrator](top_tt.png)
![settling](settle.png)
![gain](gain.png)
![loop gain](loop_gain.png)
![NCA transfer](nca_law.png)
![common mode](cm.png)
![wake-up](wakeup.png)
![noise estimate](noise.png)
