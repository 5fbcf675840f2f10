Design review table
===================

Every finding of the plan's reviews: the first review of the plan (R1-R10), the five cases of the
second review, the review of the first landing with the plan for the drawn core, the model and
the logic (R11-R25), and the review of the built specification with the plan's later steps
(R26-R40). For each: the failing case, its severity, the fix or the reason for none, and
the test or run that covers it with its result.

Severity: **high**, a binding row or the circuit's function fails in some part of the ranges;
**medium**, an own row, a margin or a test is missing or thin; **low**, the project's records.

Figures are from the whole ``signoff run signoff/integrator.toml`` (and ``signoff run
signoff/core.toml``) that ``.ci/run`` made on a clean clone of commit 2fbebbe on 2026-12-25 at the
four corners (tt; ss_cold, ss 1.08 V -20 C; ss_hot, ss 1.08 V 85 C; ff_hot, ff 1.32 V 85 C),
called "the whole run", unless a line names another run. In that run every bench that holds the
core (OTA, CMFB, vbcm replica) simulates its **extraction** from the drawn layout (capacitance,
fingers merged); bias, scnet, clkgen and the sequencer (the flow's synthesised netlist) are
schematics with estimated wire loads; ota_op runs the OTA's schematic for its device probes; the
model rows run the OTA's Verilog-A model fitted through the extracted core. Both runs end SIGNOFF
PASS. Figures marked "schematic" come from
ota_op, or from the earlier whole run on commit 833be22, before the core was drawn. Findings for
parts not built then said so; every part is built now.

R26-R40 cite instead the whole ``signoff run`` of the integrator, core and scnet configurations
that ``.ci/run`` made on a clean clone of commit aa59f14 on 2026-12-26 ("the later run"): the
core and scnet extracted in every bench that holds them, bias, clkgen and the sequencer as
schematics; all three configurations end SIGNOFF PASS. R30-R35, R39 and R40 name the step of the
plan that brings their test where it is not built yet. R30-R34 and R36 cite the ``.ci/run`` of a
clean clone of commit 806efa8 on 2026-12-26 ("the run of 806efa8"), in which every block is drawn
and extracted, the macro is signed off whole, and all six configurations end SIGNOFF PASS. R41
cites the ``.ci/run`` of a clean clone of commit a57b2bd on 2026-12-26, in which all six
configurations end SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 20 18

   * - id
     - finding and failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1
     - The class-A copy on node yp made D carry 1.5 Iin: a 50 % imbalance a side at every corner.
     - high
     - Each NCA half is two Type-II cells sharing gp and yp (A diode + A' copy, B, C, D).
     - ota_op: I(D_p) and I(D_n) a side (row ota_match, own, within 1 %); the NCA transfer
       against the Type-II relation (nca_dev_pct, ion_peak_ratio; doc/nca_law.png).
     - met: ota_match 0.11-0.77 % (worst ss_cold; schematic, ota_op). The transfer follows the
       law to ~1.4 I0 and falls short above (D leaves saturation under its cascode):
       nca_dev_pct 21.7-24.2 % over 0.2-1.8 I0, peak 3.3-3.7x quiescent (law 5x).
   * - R2
     - A CMFB trimming the NMOS NCAs' inputs is positive feedback: the outputs run to a rail.
     - high
     - A common-mode device per output under its cascode (ip/ota.spice).
     - cm settles at 0.6 V; cmloop prints the low-frequency loop phase (row cm_loop_sign) and the
       operating point (row cm_loop_hold); planted fault cm_device_on_nca_input (tests/faults/).
     - met (extracted): cm_loop_sign -16.2..+20.8 deg, cm_loop_hold 0.601-0.603 V; the fault,
       drawn in the schematic and the layout script alike, runs the outputs to VDDA (1.20 V at
       tt) and misses cm_loop_hold (faults check of the whole run: caught).
   * - R3
     - CMFB capacitors float in PD; the refresh alone takes 10+ cycles: wake-up over 2 us.
     - high
     - rst tie of vcmfb to vbcm (ip/cmfb.spice).
     - wakeup: two integrators from the refresh plates at 0 V and at VDDA; top_tt's second burst
       after PD rises in the middle of c1.
     - met (extracted core): wakeup 1100 ns; function_tt 0.18 %.
   * - R4
     - Legs gated by held nodes stay on in PD: 3-6 uA at ff_hot against 1 uA.
     - high
     - Every leg with a held gate has a device that PD turns off.
     - pd from 2 us of clocking, the clock stopped low and high, currents at 1 and 20 us.
     - met: pd_current 0.33 uA at ff_hot.
   * - R5
     - Minimum-length TGs are dead near mid-rail at 1.08 V, -20 C.
     - high
     - Every switch sized at ss_cold at its node's voltage, L >= 0.3 um at mid-rail.
     - ron (row switch_tau, every charge-path switch over its node's range); settle and top at
       ss_cold. The sampling-phase load's switch is no charge-path switch: its resistance is part
       of the p1 loop's compensation and is judged by pm_p1 at every corner.
     - met: switch_tau 1.62 (ss_cold) ns.
   * - R6
     - A 0.6 V step at Cs/Ci = 0.5 needs 1.2 V of input, beyond the rails at 1.08 V.
     - high
     - Feedback DAC on VREFP/VREFN by the latched DFB.
     - settle at every corner, every source within 0.3-0.9 V.
     - met (extracted core): settle 0.0036 % (ff_hot) at worst at 100 ns.
   * - R7
     - The +-25 mV common-mode budget left out the OTA's imbalance and the replica.
     - high
     - vbcm replica in core; ibcm from a cascoded tail finger so it tracks I0.
     - cm, 30 mismatch samples at tt, ss_cold, ff_hot (row cm_mismatch).
     - met (extracted core): mean +- 3 sigma -13.8..+15.3 mV (tt), -13.2..+15.6 mV (ss_cold),
       -15.2..+15.3 mV (ff_hot).
   * - R8
     - DC and AC benches with static CMFB phases leave the CM loop open at DC.
     - high
     - DC model of the refresh in gain, pm, cmloop, ota_op (benches/cmdc.inc).
     - gain, pm and cmloop print the output CM at their operating points.
     - met (extracted): the output CM at cmloop's operating point 0.601-0.603 V at four corners.
   * - R9
     - pm tested the integrate phase only; the sampling phase is faster.
     - high
     - pm judges the worst of p2 and p1 at each load, both temperatures; p1 on the blocks' own
       sampling-phase network (scnet, cmfb), see R11.
     - pm (row pm).
     - met (extracted): pm 52.8 deg (ff_hot, 1 pF, -20 C) at worst, a thin margin (schematic
       59.7; see R11).
   * - R10
     - No CI time budget.
     - medium
     - cm without the sequencer from the precharged state; bursts of 12 cycles; see R17.
     - CI wall time of each landing.
     - clean-clone .ci/run 25.9 min of wall time on 8 cores; see R17.
   * - 2nd review, case 1
     - DAC +-0.6 V drives a real second-order loop's first integrator beyond +-0.3 V (0.8 V).
     - high
     - Working references 0.71/0.49 V (model/loop2.py); 0.9/0.3 V kept for the settling row.
     - tests/test_loop2.py; top at every corner runs the ideal loop's bits at the working
       references; ron judges both reference sets.
     - met (extracted core): function 0.18 % (ff_hot) at worst.
   * - 2nd review, case 2
     - The cm bench stopped before the SC CMFB settled.
     - medium
     - Cr >= Cc; cm runs 10 cycles after rst falls.
     - row cm_settled (own): the CM moves at most 0.5 mV over the last cycle.
     - met (extracted core): 0.30-0.44 mV on the nominal sample (schematic 0.008-0.145), thin at
       ss_cold; the mismatch samples, not judged by the row, drift up to 0.68 mV (ss_cold), which
       cannot move cm_mismatch's 15.6 mV worst past 25.
   * - 2nd review, case 3
     - A per-step comparison never judges accumulated error.
     - medium
     - meas/figures.py (function) compares each phase end with the running ideal sum.
     - tests/test_figures.py plants 1.5 mV a step that accumulates to 1.5 %.
     - met: the test fails the planted case.
   * - 2nd review, case 4
     - DFB has no hold time; a quantiser changes it while p2 is still on.
     - high
     - DFB latch in scnet, transparent in p1, held through p2 and p2d.
     - every whole-circuit bench changes DFB 0.3 ns after the CLK edge that ends p2.
     - met (extracted core): function_tt 0.18 %, function 0.18 % (ff_hot) at worst.
   * - 2nd review, case 5
     - READY may rise before the integrate phases are accurate.
     - medium
     - meas/figures.py (wakeup) judges the phase that ends as READY rises and every later one.
     - row wakeup_ready (own).
     - met (extracted core): 0.043-0.059 % (schematic 0.0015-0.0080 %); the least margin at
       ss_hot.
   * - R11
     - The sampling phase's margin at its real load was untested: unloaded 21-24 deg; the real
       load (0.40 pF a side, feedback factor 0.99) 13-34 deg with the wider NCA.
     - high
     - A sampling-phase load in scnet: 1.5 pF from each output to a plate that a 6 um PMOS ties
       to VCMI in p1 (and rst), floating in p2; the switch's resistance adds a zero near the
       crossover.
     - pm's case D on the blocks' own p1 network (row pm_p1, at least 45 deg, -20 and 85 C), on
       the extracted core.
     - met (extracted): pm_p1 54.5 deg (ff_hot, -20 C) at worst (schematic 62.9). The layout's
       wiring on the NCA's gate nodes gp_p/gp_n (about 80 fF each) costs 7-8 deg here and in
       pm.
   * - R12
     - The NCA ran off the Type-II law: peak 2.7-3.2x quiescent, D_p/D_n 2.83 % at ff_hot, slew
       figure of merit 0.57-0.63.
     - medium
     - Gain first (R13): the PMOS NCA got twice as wide for D's headroom, away from strong
       inversion. The bench's law had B in triode throughout and read 40-47 % where the other
       half turns off; B's saturated term is now used. D_p/D_n set by A's cascode density and
       vbcn's triode device.
     - ota_op (nca_dev_pct, ion_peak_ratio, row ota_match); doc/nca_law.png; slew (stretch row
       slew_fom).
     - ota_match met (R1). nca_dev_pct 21.7-24.2 %, peak 3.3-3.7x (schematic, ota_op). slew_fom
       0.64-0.79 against 1 on the extracted core (schematic 0.66-0.81): missed (stretch row,
       printed): D's drain sits ~0.2 V from the rail for the gain row, which caps the peak.
   * - R13
     - Gain at ss_cold 0.02 dB over its limit, 42.5 dB at ss_hot: the PMOS output cascode in
       triode at +0.15 V a side.
     - high
     - PMOS NCA twice as wide, PMOS cascodes at W/L 80 with their replica, vbcp's triode device
       at D's length so D's Vsd tracks its overdrive.
     - gain at four corners; make crossings at four more; the same row in signoff/core.toml on
       the extracted core.
     - met (extracted): gain 54.16 dB at worst (ss_hot; schematic 54.5), core.toml SIGNOFF PASS;
       crossings 53.5 dB at worst (ff, 1.08 V, 85 C;
       make crossings at c203111, extracted core).
   * - R14
     - Systematic output CM offset at ff_hot: -8.4 mV mean.
     - medium
     - ibcm from a whole tail finger (a half finger ran 6-16 % off over the corners) and a
       replica width that centres the corners.
     - cm nominal sample at four corners (``signoff sim ... cm --samples 0``); cm_mismatch keeps
       its 30 samples.
     - met (extracted core): nominal sample +2.14 / +2.56 / +2.11 / +1.52 mV at tt / ss_cold /
       ss_hot / ff_hot (within +-3 mV; schematic +0.82 / +1.97 / +1.57 / -1.57); cm_mismatch as
       R7.
   * - R15
     - The review table had no severity and sat in docs/review.md.
     - low
     - This table; docs/ became doc/.
     - the file itself.
     - done.
   * - R16
     - The sequencer is synthesised twice (project script and flow).
     - medium
     - The build runs the flow's own synthesis step alone (make rtl, flow/), and seq and every
       whole-circuit bench simulate that netlist (rtl/v2spice.py); the project's synthesis script
       and its netlist edits are gone. READY is a flop's Q; rst is a flop's Q through one inverter
       (the kit's plain flops reset to 0 only), which cannot glitch.
     - logic (RTL and the flow's netlist), flow (its own row flow_netlist: simulated cells missing
       or resized in the routed netlist), seq at four corners, top_tt.
     - met: flow_netlist 0; logic 0 failures in 11611 checks each on RTL and netlist,
       unknown_outputs 0; flow violations 0, setup slack 0.52 ns, hold 0.079 ns; seq release
       3.003-3.004 periods; function_tt 0.18 %. The tie-high cell that the flow's synthesis
       uses stopped top at ff_hot until the bench shunted every node with 1 Tohm
       (doc/failures.md).
   * - R17
     - CI will pass its 30 min aim with the extracted core, model and faults.
     - medium
     - Faults aimed at short benches (cmloop, LVS); cm record kept at ~3.6 us with a 2 ns step
       limit; the extracted core's fingers merged into one device each for simulation
       (layout/merge_fingers.py: 186 fingers, 57 devices); CPU per bench and corner recorded.
     - CI wall time and CPU per bench and corner at each landing.
     - clean-clone .ci/run 25.9 min of wall time on 8 cores with the core extracted, the model,
       thd, logic, flow and four faults; ngspice runs 10998 s and command benches 404 s, the cm
       bench 4671 s (41 %); per bench and corner in README, Results. Finger by finger the
       extracted core made the whole run take 45.8 min (doc/failures.md). Schematic, 833be22:
       21.0 min, 9553 s.
   * - R18
     - meas/wave.py hid the standard library's wave.
     - low
     - Renamed meas/wavedata.py.
     - tests (pytest).
     - done: 97 tests pass.
   * - R19
     - The startup figure was the first clock edge after PD falls (one-cycle resolution; the CM
       test met trivially while rst ties the outputs).
     - medium
     - The CM is judged from rst's fall on and the current as a running one-period mean at every
       time point.
     - startup at four corners; tests/test_figures.py.
     - met (extracted core): startup 0.85 us (set by rst's fall on the 4th CLK edge).
   * - R20
     - Overload and the cross-coupled pairs' self-latch untested.
     - high
     - None needed: no latch found.
     - overload bench: 8 cycles past range with DFB held, then under a bench quantiser (rows
       overload_recovery, overload_current).
     - met (extracted core): steps within 0.0020-0.015 % from the first phase back within
       +-0.3 V; OTA current back within 0.091 %. The charge integrated beyond the rails takes 4-6 phases to unwind, as
       in the ideal integrator.
   * - R21
     - The model's settling comparison leaves out a tenth of the load.
     - medium
     - The model's deck keeps the CMFB's schematic beside the model (model/core_va.spice) and
       C_out is fitted as the core's output capacitance less that CMFB's; Gm and I_peak are fitted
       with the outputs held at +-0.3 V, where the steps end (benches/ota_fit.sp).
     - model (row model_settle) at the four corners; tests/test_ota_fit.py, test_ota_model.py.
     - met (model against extracted core, rising step): 0.59 / 0.33 / 0.03 / 8.55 % at tt /
       ss_cold / ss_hot / ff_hot (<= 10); ff_hot thin (doc/failures.md, attempts on limits).
   * - R22
     - The core has no vcmfb pin, so the CM loop can't be broken on the extracted core.
     - medium
     - Core pins vcmfb (the CMFB's output) and vcmg (the CM devices' gates), joined in the
       integrator; cmloop breaks the loop between them, gain and pm join them as the integrator
       does.
     - cmloop, gain, pm through the core's ports, on the extracted core.
     - done on the extracted core: cm_loop 120.3 deg at worst (ss_hot, 20 pF), gain and pm as
       R13 and R9; cm_loop_hold catches the circuit fault (R2).
   * - R23
     - With core as the only leaf the OTA benches lose ota and cmfb.
     - medium
     - core is the leaf in signoff/integrator.toml (its schematic includes ota.spice and
       cmfb.spice); gain, pm and cmloop instantiate core; ota_op keeps the ota schematic for its
       device probes; signoff/core.toml holds the gain row on the core alone.
     - every OTA row on the extracted core where it can run.
     - done: settle, gain, pm, pm_p1, cmloop, slew, cm and every whole-circuit bench run the
       extracted core; ota_op says in its header that it runs the OTA's schematic (device
       probes: ota_gm, ota_match, ota_quiescent and the NCA transfer).
   * - R24
     - A circuit fault cannot move a gating figure of the model.
     - medium
     - The fitting bench ota_fit prints the fitted Gm and I_peak with own rows model_gm
       (>= 0.55 mS) and model_ipeak (>= 49.5 uA), both from the settling budget. With the core
       drawn, a patch to its schematic alone changes nothing simulated and no longer matches the
       layout: each circuit fault makes its slip in ip/ota.spice and layout/core.tcl alike and is
       built (make build) before its bench.
     - faults checks: tail_half_width (the tail at half width) against model_ipeak;
       cm_device_on_nca_input against cm_loop_hold; ready_one_edge_early against logic_bench
       (integrator); pair_finger_wrong_side against LVS (core).
     - all four caught in the whole run; model_ipeak 55.0-61.4 uA clean (least at ss_hot).
   * - R25
     - The three corners missed the worst case for headroom and speed (ss, 1.08 V, 85 C) and pm
       cold.
     - high
     - Fourth corner ss_hot; pm at -20 and 85 C; the circuit reworked for it (R13, R11).
     - every row at ss_hot; pm at both temperatures.
     - met (extracted core): settle at ss_hot 0.0035 % (71 ns to 0.1 %); gain 54.16 dB; pm
       56.1 deg at ss_hot, 52.8 at ff_hot (both at -20 C).
   * - R26
     - The layout took most of the phase margin's headroom: pm 52.8 deg at ff_hot, 1 pF, -20 C
       on the extracted core against 59.7 on the schematic, ~80 fF of wiring on each NCA gate
       node (gp_p, gp_n) on full-width Metal4 tracks.
     - medium
     - The NCA gate nets (gp and gn) run no edge line: their tracks end on a Metal5 spine beside
       the axis (layout/core.tcl). gp_p/gp_n wiring 75/85 fF to 44/51 fF, gn_p/gn_n 38/39 fF to
       24/26 fF, the core 5.6 um narrower.
     - pm at four corners, 1-20 pF, both phases, -20 and 85 C, on the extracted core and scnet;
       aim 55 deg.
     - met (the later run, extracted core and scnet): worst pm 64.6 / 69.2 / 69.2 / 59.9 deg at
       tt / ss_cold / ss_hot / ff_hot (1 pF, -20 C), pm_p1 59.0 deg at worst (ff_hot, 85 C).
   * - R27
     - The model row compared the rising step alone, while the settle row judges both.
     - medium
     - The model bench runs both stretched steps and judges the worse step's deviation, each step
       against the transistors' own; printed for both. On both steps the one-pole model read
       29.1 % at ff_hot (doc/failures.md): the model now carries the two-pole fit of gm(f) itself
       (tnd, tnd2), and the core's spines took both overshoots out of the 0.1 % band.
     - model at four corners (model_settle, both steps printed).
     - met (the later run): model_settle 1.15 / 0.66 / 1.77 / 1.16 % at tt / ss_cold / ss_hot /
       ff_hot, the worse step each (doc/datasheet.md prints both).
   * - R28
     - A sampled bench aborted for another draw of the samples: 1 of 30 cm runs at ss_cold with
       another seed stopped with "timestep too small ... trouble with node clk".
     - high
     - The one cause (doc/failures.md): a first step of 0.2-2 ns into a latch's switching after a
       logic edge sent the PSP model's Newton iterate to volts and then NaN, and every shorter
       retry started from it. The benches' stimulus holds the step to ~0.14 ns for 16 ns after
       each logic edge and over the supply ramp (benches/patterns.py, step pacer); default seeds
       and samples unchanged.
     - cm at tt, ss_cold and ff_hot with three further seeds (6, 7, 8), 31 runs each
       (doc/robustness.md).
     - met: all 279 runs completed (on c27c797, core extracted, scnet a schematic); the worst
       range -16.6..+21.2 mV (ff_hot, seed 6) against +-25 mV. The failing draw itself was not
       found again in three seeds before the fix (2, 3, 5 at ss_cold); the settle deck's 1 pF form
       stopped every time before the fix and runs after it.
   * - R29
     - CI will not fit a 2-core machine: 198 CPU-min, ~100 min on 2 cores against CI's 120,
       before the rest of the macro.
     - medium
     - Shorter records from better starting states: cm's rst after one reset cycle from a 20 ns
       supply ramp, wakeup 13 and startup 11 cycles after reset, a 10 ns step limit between
       edges in cm; merged fingers for scnet too. No samples, corners or rows fewer.
     - CPU per bench and corner, and the whole run's CPU and wall time (README, CI time).
     - not met: 195 CPU-min for the whole ``.ci/run`` (the later run, /usr/bin/time; 26.8 min of
       wall time on 8 cores) against 150; the step pacer costs 10-25 % in every clocked record
       and the cm bench's 94 runs are 42 % of the ngspice time. Three attempts in
       doc/failures.md; on signoff/pending with this figure.
   * - R30
     - Only the core was drawn: Cs/Ci, beta's Cp, the MIM bottom plates and the switches' drains
       were estimates; no macro GDS or LEF.
     - medium
     - Every block drawn (scnet, bias, clkgen: layout/NAME.tcl) and signed off alone; the top
       (layout/integrator.tcl) places them and the sequencer's routed GDS, joins them with fixed
       straps and writes the macro's GDS and LEF.
     - scnet.toml, bias.toml, clkgen.toml (DRC, LVS, their rows at four corners on their
       extractions); macro.toml (DRC, LVS, LEF, settle at four corners on the flat extraction,
       the top fault phase_straps_swapped).
     - met (the run of 806efa8): every configuration SIGNOFF PASS; the macro 355.19 x 254.92 um,
       515 devices matched, settle 0.0012-0.0036 % on its flat extraction; every leaf runs
       extracted in integrator.toml.
   * - R31
     - The sequencer's die (100 x 100 um with power rings for 11 cells) does not fit a macro.
     - low
     - A 30.72 x 34.02 um die, no rings (one Metal2 strap a supply), the pins on the south edge
       that faces the top's G2 channel (flow/config.mk, pdn.tcl, pins.tcl).
     - the flow rows; the macro's LVS.
     - met (806efa8): no flow violation, setup and hold slack positive at both corners, the
       macro's LVS a unique match with the routed GDS placed.
   * - R32
     - The macro's LVS schematic would hold the wire loads (ip/integrator.spice has 19 estimated
       capacitors), which LVS refuses.
     - high
     - ip/integrator.spice devices only; the wire loads in build/layout/integrator_wired.spice,
       the same subcircuit with each top net's load from the macro's extraction less the blocks'
       own (layout/wire_loads.py, made by the build), which integrator.toml's decks include.
     - the macro's LVS; tests/test_wire_loads.py (known loads on a small case, a missing or
       garbled input fails, and the project's two netlists differ by capacitors alone).
     - met (806efa8): LVS matched; the tests passed; 1000 fF of top wiring on 35 nets.
   * - R33
     - The drawn sequencer is not the simulated one: the routed netlist adds buffers and decaps.
     - medium
     - The build runs the flow through routing; every deck simulates the routed netlist (nine
       added cells, fill cells without devices left out).
     - the macro's LVS; flow_netlist with no added buffer allowed (every placed cell of
       6_final.def against the simulated SPICE).
     - met (806efa8): flow_netlist 0, the macro's LVS a unique match.
   * - R34
     - Steps 5-7 do not fit 150 CPU-min (LP rows, the macro's settle, offset samples, the
       modulator).
     - medium
     - Specification configurations at most 150 CPU-min, the whole ``.ci/run`` at most 200; LP
       rows in CI at the corner that bounds each; each new bench timed at ss_cold first.
     - CPU per bench and corner at each landing.
     - partly met (the run of 806efa8): the whole ``.ci/run`` 193 CPU-min in 29.7 min (within 200
       and 30; a second clean-clone run of eb89c80 took 195 CPU-min and 30.0 min, 0.24 s over);
       the specification's configurations 178 CPU-min against 150, on the pending list
       with four recorded attempts. The macro's settle row was timed at ss_cold first (182 s a
       run). The LP rows and the offset come with their steps.
   * - R35
     - The modulator's record cannot resolve its band (2^14 cycles give 244 Hz bins).
     - medium
     - A short ngspice reference record compared cycle by cycle with a discrete-time loop; long
       records on the discrete-time loop in a make target.
     - the reference bench's state error; a known-answer test of the spectrum code.
     - open: comes with the modulator.
   * - R36
     - Two block configurations could not run their rows: ron instantiated the switch cells,
       never scnet; bias.sp instantiates core.
     - high
     - The switch bench runs scnet through its ports (one port stepped at a time, the plates
       probed by name; R from the voltage across each switch over its own port current, C from
       the charge moved: doc/scnet.md). bias's bench includes the core's schematic as its load;
       in integrator.toml signoff supplies the extracted core in its place.
     - scnet.toml's switch_tau and bias.toml's bias rows at four corners on the extracted blocks;
       the same rows in integrator.toml.
     - met (806efa8): both configurations SIGNOFF PASS at four corners.
   * - R37
     - The pm row's integrate-phase case measured an estimated network (ideal Ci, Cs to AC
       ground, Cp 0.33 pF, no switch resistance).
     - medium
     - Case A runs scnet's own instance in its integrate-phase state (p2, p2d high, DFB latch
       holding), as case B runs it in p1; summing nodes tied at DC through 10 Mohm (through
       1 Gohm the switches' leakage moved them 50-100 mV). A small-step bench on the whole circuit
       (benches/step.sp, 20 mV steps, overshoot and the margin it implies) as a cross-check,
       outside CI (85 s a run at ss_cold against pm's 37 s).
     - pm at four corners on the extracted blocks; step at tt and ff_hot.
     - met (the later run): worst pm 59.9 deg at ff_hot, 1 pF, -20 C in the integrate phase;
       the step bench's overshoot at ff_hot, -20 C, 1 pF implies 64.3 deg (a ``signoff sim`` run
       on the re-routed core with scnet as a schematic), the AC figure there 62.2 deg.
   * - R38
     - The whole-circuit decks aborted for other loads (the settle deck with 1 pF a side at
       ff_hot, 85 C), as R28.
     - high
     - The same cause and fix as R28; top's 1 Tohm node shunt removed.
     - the settle deck with 1 and 20 pF a side at ff_hot (-20 and 85 C) and ss_cold, also with
       equal references and 20 mV steps (doc/robustness.md); top at ff_hot without the shunt.
     - met: all ten load runs ran to their end (doc/robustness.md); top at ff_hot runs without
       the shunt (function 0.21 % at ff_hot in the later run).
   * - R39
     - The model's THD overstates the transistors' linearity by ~25 dB.
     - medium
     - Find the third-order mechanism and carry it in the model or the thd bench's switch models.
     - the thd row and a transistor reference.
     - open: comes with the integrator in its loop.
   * - R40
     - The THD measure reads a drift as distortion and samples inside a transient.
     - medium
     - A ramp removed with the mean; samples at a settled instant.
     - the measure's tests; the transistor reference.
     - open: comes with the integrator in its loop.
   * - R41
     - The output common mode sat +18.8 mV high through the sampling phase (ff_hot, nominal).
     - high
     - c2 dummies on vcmfb (ip/cmfb.spice).
     - cm_mismatch_sampling; cm_sampling_nominal (ss_hot).
     - met: -15.1..+16.7 mV; -3.9 mV.
