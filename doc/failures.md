# Design failures met on the way, with cause and fix

Each entry: what failed, in which run, its cause and its fix.

1. **Sequencer bench stalled when PD fell while CLK was high** (bench seq, tt, schematic).
   ngspice stopped with "timestep too small, trouble with node clk" at the instant RESET_B of the
   kit's reset flops rose within PD's 1 ns edge while CLK was high. Cause: numerical, not the
   logic: with method=gear and reltol=1e-4 the step collapses there; the same deck runs through with
   trap, with a 5 ns PD edge, or with reltol=1e-3, and the flops then do what the RTL says (rst
   falls on the 4th rising edge, READY on the 5th). Fix: the logic-only deck seq sets
   reltol=1e-3 (ngspice's default); the analog benches keep 1e-4.
2. **Stimulus counted the wake-up one edge late** (bench seq, tt). The stimulus generator assumed
   rst falls on rising edge 4 counted from 0 after PD falls; the sequencer drops it on edge 3 (the
   4th edge, counted from 1), so the first integrate phase would have taken a reset cycle's input.
   Fix: benches/patterns.py RST_EDGE = 3, as the seq bench measured.
3. **Settling read 0.22 % with the output settled** (bench settle, tt, schematic). The settled
   value was taken 1 ns before p2d fell, after the CLK edge that ends the phase: by then the next
   stage's sampling switch (in the bench, opening 0.5 ns before that edge) had kicked the output
   by 1.3 mV, which read as a settling error of 0.2 %. Causes: a bench next stage that opened
   before the edge, and a measure that took its reference after it. Fix: the next stage's
   switches open 2 ns after the CLK edge, as a clock generator like this one opens them; the
   settled value is taken 0.5 ns before the CLK edge that ends the phase, and the step from the
   value held 10 ns before p2d rises. Then error_pct = 4e-5 %, t_settle_ns = 55 (tt).
4. **Output common mode 17 mV low** (bench cm, tt, schematic, no mismatch). The CM devices carry
   k I0 at vcmfb = vbcm only if ibcm tracks I0; ibcm came from the bias diode, while the tail's
   cascoded bottom device, at Vds ~0.15 V, runs 9 % under the diode's 5x, so the NMOS side sank
   ~1.2 uA more than the PMOS side sourced and the CMFB pulled vcmfb 10.7 mV under vbcm. Fix: ibcm
   from a cascoded copy of the tail (a tenth of it), so it follows the tail's error; vcm_err_mv
   -17.2 -> -6.3, vcmfb - vbcm -10.7 -> -0.2 mV.
5. **Delay cell inverted the phases.** The first RC delay cell had three inversions (driver,
   receiver, output), so each branch of the cross-coupled generator was inverted and p1 followed
   CLK low (clkgen bench: p1 rose 4 ns after CLK fell). Cause: polarity not counted. Fix: a fourth
   inverter (receiver, sharpener, output), so the cell keeps its input's polarity.
6. **Runt p2 at reset release.** With the p phases gated by a plain NAND with NOT rst, rst falling
   just after the CLK edge that starts p1 (as the sequencer releases it) found phase 2's core still
   high for ~3 ns: p2 and p2d passed a 3-5 ns runt, which would move Cs charge onto Ci right after
   the ties open (clkgen bench, p_in_rst and the waveform). Fix: each branch's enable is a latch
   that takes NOT rst only while that branch's core and delayed core are both low, so a p phase is
   whole or absent at either edge of rst.
7. **No operating point at ss_cold.** The clkgen bench (clkgen + scnet as load) stopped with
   "timestep too small" at ss_cold (tt and ff_hot ran). Two causes: the DFB latch in scnet held a
   state that the operating point had to choose (p1 low), and the default 100 DC iterations are too
   few with fA leakages at -20 C. Fix: the DFB latch is also transparent while rst is high (DFB is
   unused then), so power-up and PD have one state; the decks set `.option itl1=1000`.
8. **Operating point of scnet + clkgen at ss_cold found by chance.** The charge-injection deck
   (scnet driven by clkgen) stopped with "timestep too small" at ss_cold in most of its forms: two
   copies in one deck; a second transient after `alter` of the sources; a DC Ron sweep in the same
   deck ("trouble with node clk"); even one copy once its sources became PWL/B sources. Newton,
   gmin and source stepping all fail; `.option rshunt=1e12` cured some forms, not all; plate ties
   in reset (tried on a copy of scnet) did not. Cause: many leakage-defined nodes at -20 C (the Cs
   plates with every switch open, stacked gates), whose DC solution is ill-conditioned. Fix: the
   DC Ron sweep is its own deck (ron) with the switch cells alone; the transient (qinj) takes no
   operating point: supplies ramp from 0 V with `uic`, PD and rst high, so every latch powers up
   transparent. Whole-circuit decks at ss_cold may meet the same; the ramp is the cure that held.
9. **PD leakage of clkgen 91 nA at ff_hot** against its 50 nA budget. Cause: minimum-length PMOS
   leak 4.2 nA/um there (NMOS 1.9 nA/um; NMOS leak more at longer L here), and the RC delay drivers
   were 1 um wide. Fix: all clkgen inverter PMOS at L = 0.2 um (1.0 nA/um), RC drivers halved:
   40 nA at ff_hot.
10. **DAC switches sized for 0.9/0.3 V only** (bench ron, ss_cold). The second-order loop needs
   the working references 0.71/0.49 V (model/loop2.py), where the PMOS to VREFP (6u/0.13u) and
   the NMOS to VREFN (L = 0.13 um, dead above 0.5 V at ss_cold) were slow. Fix: PMOS 16u/0.13u and
   NMOS 12u/0.3u, with ron judging 0.66-0.95 V and 0.25-0.54 V: tau_rp 1.52 ns, tau_rn 1.25 ns
   at ss_cold.
11. **Output common mode 6 mV low from the CMFB's own switches** (bench cm, tt, schematic). The
   switches on the vbcm side of the refresh capacitors and the rst tie were TGs; at 0.25-0.35 V
   their PMOS has no gate drive and only couples its gate edge into Cr and vcmfb. Fix: NMOS alone
   there. vcm_err_mv at the nominal sample: tt -8.4 -> -2.7, ff_hot -14.5 -> -7.0, ss_cold -3.0 -> +0.5.
12. **ngspice stalled at a CLK edge** (benches top at tt, top and clkgen at ss_cold). "Timestep too
   small, trouble with node clk" at the first CLK edge, or no operating point at ss_cold. Causes:
   the bench drove CLK, PD and DFB through 50 ohm into a few fF of gates (a sub-ps time constant
   that gear at reltol 1e-4 could not step across), and at ss_cold an ill-conditioned operating
   point (leakage-defined nodes). Fix: each logic driver sees 0.2 pF of line; the whole-circuit
   and clock benches start from a 100 ns supply ramp with PD high and no operating point (uic).
   rshunt = 1e12 also cured the ss_cold case but brought the stall at tt, so it was dropped.
13. **The common-mode sign row passed a loop latched at the rail** (bench cmloop, schematic, the
   planted fault cm_device_on_nca_input: the CM devices' drains on the NMOS NCAs' inputs). The
   outputs ran to VDDA (vcm_out 1.20 V at tt, 1.32 V at ff_hot), and cm_loop_sign read the loop's
   phase at that point: 6.6 deg at tt, -0.6 deg at ff_hot, met; at ss_cold and ss_hot the loop
   gain never reached 1 and the run gave no value. Cause: the sign was judged at whatever
   operating point the DC model of the refresh reached, and a loop that cannot balance latches
   there, where the small-signal phase no longer tells the sign. Fix: own row cm_loop_hold on the
   same runs, the output common mode within 25 mV of VCMO (0.594-0.602 V at the four corners;
   1.20 and 1.32 V with the fault).

14. **Gain 42.5 dB at ss_hot** (bench gain, ss, 1.08 V, 85 C, schematic; the fourth corner of
   the specification). At +0.15 V a side D_p and its cascode share 0.33 V; D, at the NCA's highest
   density, had a Vdsat of 0.24 V and its cascode 0.25 V, so the cascode sat in triode (Vds
   0.116 V, gds 118 uS) and gave no gain. A 4x wider cascode alone read 44.1 dB: with vbcp fixed,
   its lower Vsg moved the voltage onto D. Fix: the PMOS NCA twice as wide (D's Vdsat ~0.19 V),
   the PMOS cascodes at W/L 80 with their replica in the vbcp stack at the same density, and the
   stack's triode device at D's length (0.3 um), so D's Vsd tracks its overdrive over temperature;
   its width from a sweep at four corners. Lowest gain 54.5 dB at ss_hot, 58.7-59.0 elsewhere.
15. **Phase margin lost to the wider NCA** (bench pm, ff_hot, -20 C, 1 pF, sampling phase). The
   doubled PMOS NCA gates (~0.25 pF a node) brought its poles near the sampling phase's unity-gain
   frequency: 42.2 deg against 50 (54.3 before), and the real p1 load 13-34 deg. Adding 20 fF at
   each node in turn showed the PMOS gates first, then the NMOS gates and D's drain. Fix: a
   sampling-phase load in scnet, 1.5 pF from each output to a plate tied to VCMI in p1 by a 6 um
   PMOS, floating in p2; the PMOS's resistance puts a zero near the crossover. pm 59.7 deg at
   worst, pm_p1 62.8 deg at worst (1 pF with the same switch: 51.0).
16. **D_p/D_n drifted with temperature** (bench ota_op). In the NMOS NCAs A's Vds was 0.127 V
   against D's 0.175 V at ss_hot (A's source sits on B||C), under its Vdsat; D_n/D_p rose 3.5 %
   from ss_cold to ss_hot. Fix: A's cascode at two thirds of D's cascode density and the vbcn
   stack's triode device tuned by a sweep of its length (ip/bias.spice lists the figures).
17. **Output common mode -6.6 mV at ff_hot** (bench cm, nominal sample). ibcm came from a 2u/2u
   half finger of the tail, which ran 6-16 % under a tenth of the tail over the corners
   (narrow-width threshold shift), so the replica's vbcm moved against the CM devices' need.
   Fix: ibcm from a whole 4u/2u tail finger (tail / 5) and a replica of 8.9u/1u that centres the
   corners: +0.8 / +2.0 / +1.6 / -1.6 mV at tt / ss_cold / ss_hot / ff_hot.
18. **Bias current 43.5 uA against 40** (bench bias, tt), once ibcm doubled. Fix: the vbcn and
   vbcp stacks at ~2.5 uA instead of 5 (2u/4u mirrors, replicas and triode devices halved):
   35.9-38.0 uA over the corners.
19. **The NCA law was judged with B always in triode** (bench ota_op, measurement). Once the
   other half nearly turns off (Iin above ~1.4 I0) the triode form has no real root, and the
   bench clamped it, which read as 40-47 % off the law. Fix: B's term is B cn^2 once v reaches
   cn. The transfer then follows the law to ~1.4 I0 and falls short above, where D's Vds (held
   by its cascode at ~0.2 V) leaves it in triode: 21.7-24.2 % off at 1.8 I0 (doc/nca_law.png).

20. **The overload row judged steps that no integrator can make** (bench overload, the four
   corners, schematic). Its first wording took the worst step error from the 3rd integrate phase
   after the quantiser takes DFB back: 13.3 / 5.9 / 9.8 / 17.7 % at tt / ss_cold / ss_hot /
   ff_hot. The 8 held cycles integrate ~3.6 V of charge while the outputs sit at the rails; the
   charge stays on Ci and the summing nodes (0.72 V apart at tt), and the ideal integrator's output
   would itself be out of range until the quantiser's 0.3 V steps unwind it, 4-6 phases. No node
   latched: the NCA gates follow the summing nodes back, and the OTA current returns within
   0.15 %. Fix: the row judges the steps from the first phase that starts back within +-0.3 V
   (in_range_err_pct, 0.009-0.013 %), and the bench still prints step_err_pct.
21. **ota_op lost its OTA when the core became the leaf** (bench ota_op, tt, schematic). With
   core in place of ota and cmfb in `[library] cells`, signoff supplies the core's schematic only
   to decks that instantiate core; ota_op instantiates ota (its device probes need the ota's own
   device names) and stopped with "unknown subckt ... ota". Fix: ota_op includes ip/ota.spice
   itself; gain, pm and cmloop instantiate core through its ports.

22. **Two nets shorted through the capacitors' risers** (drawn core, LVS: vcmfb and vss shorted,
   the substrate's net). The top plate of Cc rose on Metal3 into the last row's channel at the same
   x as that row's substrate-tie drop, which ran down through the same channel. Fix: the
   capacitors' risers end in a channel of their own under the last row's, so no riser shares a
   channel with a row's drops.

23. **DRC: the generator's gate vias 0.1 um from its column Metal2** (drawn core, KLayout M2.b,
   87 places). With full Metal and gate vias, the kit's generated MOS puts its gate-strap Metal2
   pads within 0.11 um of the source/drain columns' Metal2 at L >= 0.5 um and at narrow fingers.
   Fix: no generator gate vias; the script widens the Metal1 gate strap upwards and places its own
   via1 and via2 0.3 um clear of the columns. The same run found Metal2 under its minimum area on
   the narrow devices' source columns (lengthened down) and a 0.3u device whose drain Metal1 is
   under its minimum area (XIpdN, 0.5u since).

24. **CI took 45.8 min with the core extracted finger by finger** (the whole `signoff run
   signoff/integrator.toml` on the work tree after commit dbe76a8 with the drawn core, 8 cores, seven
   more cm runs sharing them for its first 5 min).
   Magic extracts each finger as its own instance: 186 MOS instances for the schematic's 56, and
   every whole-circuit run took 1.5-2x its schematic time (one cm sample about 100 s, wakeup
   840-890 s a corner). Fix: the simulated netlist merges each device's fingers into one instance
   with m (layout/merge_fingers.py, 57 devices; signoff's `extracted` key, which checks it against
   the schematic and signoff's own extraction), and the cm bench takes steps of up to 2 ns in place
   of the 0.5 ns print step. One cm sample at tt: 100 s, 82 s with the longer steps, 58 s with both
   (vcm_err 2.134 / 2.128 / 2.135 mV, drift 0.316 / 0.302 / 0.310 mV: the figures hold).

25. **startup stopped at ss_hot on the finger-by-finger extraction** (the same run: "timestep too
   small ... trouble with node clk" at 1.60 us). The 186-instance netlist gave the solver a step it
   could not pass at a clock edge; the merged netlist (entry 24) runs through
   (`signoff sim signoff/integrator.toml startup --corner ss_hot`: 0.85 us, met). Numerical, as
   entry 1: the circuit and the bench are unchanged.

26. **The circuit fault could not run once the core was drawn** (the same run, faults check:
   cm_device_on_nca_input gave no value). The patch changed the OTA's schematic only; every bench
   simulates the drawn core's extraction, which then no longer matched the patched schematic, so
   the bench stopped instead of reading the fault. Fix: the patch makes the same slip in the
   schematic and in layout/core.tcl (the CM devices' drains on gn_p/gn_n), as a designer who
   meant it would draw it, and the faults check builds the copy (make build) before it runs.
27. **The circuit fault voided the cmloop run instead of missing a row** (bench cmloop, tt, the
   patched copy, `signoff sim`). With the CM devices on the NCA inputs the loop gain is -7.4 dB
   at every frequency; the unity-crossing measure then found nothing and signoff voided the
   cload=20p run, so cm_loop_hold (1.2 V, a rail) read not measured rather than missed. Fix: the
   deck measures the crossing only when the loop gain exceeds 0 dB somewhere and otherwise prints
   no pm_deg (cm_loop then reads not measured, a miss); vcm_out and the 1 kHz figures are always
   printed. Clean deck unchanged at tt: pm 124.5 deg, vcm_out 0.602 V; patched copy: cm_loop_hold
   missed at 1.2 V.
28. **The reset test could not fail** (bench logic, reset test in Icarus, run once against a copy
   of the RTL whose flops PD no longer resets, outside the project). The test found rst and READY
   at X after PD rose, and printed unknown_outputs = 0: it added two one-bit flags, and 1 + 1 in
   one bit is 0. Fix: the flags are summed as integers; that copy now prints 2, and a copy whose
   PD leaves READY's flop alone prints 1.
29. **The logic bench failed the sequencer on its own faults** (bench logic, first runs on the RTL:
   501, then 22 failures). Causes, all in the bench: time in ps was taken as $realtime x 1000 +
   0.5 and cast, but the cast itself rounds, so some edges read 1 ps late; checks fell on the very
   instants where the sweep moved PD (10 ps either side of a CLK edge, and mid-period), where the
   order of events within one time step decides what a check sees; and a rule wanted every
   integrator phase to end within 10 ns of rst rising, which a PD pulse shorter than the clock
   generator's delay cells (20 ps to 3 ns) does not bring about: clkgen lets the phase in progress
   end whole, as designed, and starts none while rst is high. Fix: the cast alone; checks 3 ps
   after each event, off the stimulus's 10 ps grid; the rule judges the phases 10 ns after PD
   rises while PD is still high. Then 0 failures in 11611 checks, on the RTL and on the flow's
   gate netlist.

30. **The OTA's model settled 19 % early** (bench model, tt, extracted core, first fit). The first
   model put its non-dominant pole on v_id ahead of the class-AB law, with fnd matched to the
   transconductance's phase at the loop's crossover f_c (64.2 MHz), and a grounded output
   capacitance in place of the CMFB (the core's 409 fF at 10 MHz): 36.8 ns to 0.1 % against the
   transistors' 45.6 ns (19.2 %, row model_settle at most 10). Two causes, read from both runs'
   waveforms (summing nodes, outputs): with the pole ahead of the law a 0.38 V input saturates the
   filtered input within a fraction of the pole's time constant, so the model's current rose in
   under 1 ns where the NCA's takes 2-3 ns, and the model led the slew by 8 % of the step at 5 ns;
   and its last 3 % decayed with ~3 ns against the transistors' 4.4 ns. Fix, first part: the pole
   acts on the output current, after the law (the input pair steers the tail at once; the NCA
   gates then charge): the slew then follows the transistors within 1 % of the step, 40.9 ns
   (10.2 %). The CMFB's schematic stays beside the model (Cr reaches the outputs through a
   switch of some 10 kohm): in a small step with the switches held (p2 state, AC-tied summing
   nodes) the model without it decayed 30 % faster than the transistors and with it as fast.
31. **The settling time hung on the pole's placement** (bench model, tt, the pole after the law,
   CMFB kept; fnd set by hand for the trial). fnd = 50 / 64 / 74 / 80 / 100 MHz gave 47.0 / 41.0 /
   44.9 / 46.3 / 48.9 ns against 45.6: the 0.1 % time jumps where the last excursion of the
   response crosses the band, so the pole must come from the OTA alone, never from the settling
   result. Cause of the 13 % error of the first criterion: the transistors' gm(f) has two poles
   (92 and 246 MHz at tt; the PMOS NCA's gate, then the copy into the NMOS NCA), and one pole
   matched in phase at f_c has too little magnitude above it and too much lag below it. Fix
   (meas/ota_fit.py): a two-pole fit of gm(f) up to 3 f_c (largest residual 0.2-0.3 %), read on
   the negative real axis at -f_c, where a well-damped loop's slowest closed-loop pole lies:
   fnd = 1/(c1 - c2 f_c), 73.8 MHz at tt (65.7-80.7 MHz over the corners): 44.75 ns against
   45.56, 1.8 % (the worse of a rising and a falling step, as the settle bench takes them).
32. **A grounded input capacitance stepped the model's integrator 0.6 % long** (bench model,
   ff_hot). With cin (25 fF, the core's input admittance in differential drive) from each input
   to vss, the model's 0.6 V step measured 0.6025 V against the transistors' 0.5988 V; with cin = 0
   it measured 0.5984 V. The pair's input capacitance is mostly gate to source, and the tail node
   follows the common mode, so the summing nodes see it in differential drive only; grounded, it
   loaded the summing nodes' common-mode excursion at each integrate phase's start (about 80 mV),
   which the two sides' unlike DAC switches (PMOS to VREFP, NMOS to VREFN) turned partly
   differential (not traced further). Fix: cin/2 between inp and inn (model/ota.va): 0.5984 V.

33. **The whole circuit stopped at ff_hot on the flow's netlist** (the whole `signoff run` of
   5925a61 on a clean clone, bench top, ff_hot: "timestep too small ... trouble with node clk" at
   550.4 ns, a CLK edge; 42 of 43 items passed). The flow's synthesis ties the synchroniser's
   input high with sg13g2_tiehi, whose internal node is held only by a gate and a
   diode-connected NMOS; from the uic start it left the matrix ill-conditioned. With the tie cell
   replaced by a resistor on a copy of the run the record ran to its end, as it did with 1 Tohm
   from every node to ground (rshunt), with trap or with a tighter abstol. Fix: top.sp sets
   rshunt=1e12 (1.3 pA a node at 1.32 V); function at ff_hot 0.1753 % (0.1752 % on the earlier
   netlist), at tt 0.1245 %. The tie cell stays: it is what is routed.

34. **The integrate-phase margin was read on an estimated network** (bench pm, case A, the four
   corners, extracted core). Case A had ideal Ci, Cs straight to AC ground and 0.33 pF of input
   parasitic, with no switch in series with Cs, while the sampling-phase cases ran scnet's own
   instances. The missing series resistance lifts the feedback factor only above the crossover,
   so the estimate read low: 52.8 deg at ff_hot, 1 pF, -20 C, where 20 mV steps on the whole
   circuit overshot as a 59-62 deg loop does. Fix: case A runs scnet in its integrate-phase state
   (p2, p2d high, DFB latch holding), as cases B and D run it in p1: 58.7 deg at the same point
   on the same extraction, and the worst of the row moved to the sampling phase (58.1 deg).

35. **The summing nodes of the pm bench sat up to 100 mV off VCMI** (bench pm, ff_hot, the
   operating point). Each summing node was tied at DC through 1 Gohm, and the switches' leakage
   through that tie moved it by 1 mV a pA: -50 mV in case A at -20 C, +100 mV in case B at 85 C.
   Fix: 10 Mohm ties (within 2 mV of 0.75 V at ff_hot at both temperatures, still open above
   ~5 kHz against the network's ~3 pF). pm_p1 at ff_hot, 85 C fell from 54.9 to 53.8 deg
   with the summing nodes where the integrator holds them.

36. **The layout took 6.9 deg of phase margin on the NCA gate nodes** (bench pm, ff_hot, 1 pF,
   -20 C, extracted core against schematic). The fixed wiring scheme gave gp_p/gp_n (and gn_p/gn_n)
   a Metal4 track across the full width of every channel they appear in, out to a Metal3 line at
   the block's edge: 75/85 fF of wiring on gp_p/gp_n and 38/39 fF on gn_p/gn_n (extraction), a
   third of each node. Fix: those four nets run no edge line; their tracks end at a Metal5 spine
   beside the axis, under their own drops (layout/core.tcl, array spine): 44/51 fF and 24/26 fF,
   and the core 5.6 um narrower.

37. **The model missed its row by 29 % on the falling step** (bench model, ff_hot, extracted core,
   both steps judged, the one-pole model). The transistors settled the rising step in 37.1 ns and
   the falling one in 31.2 ns, the model both in 40.3 ns. Two causes. The first core layout had
   ~14 fF more wiring to vss on inn than on inp and ~12 fF more on gp_n than on gp_p, which left a
   step-independent tail of about +0.1 mV at 35-50 ns in both steps: it raised one step's
   overshoot past the 0.1 % band and kept the other's inside (with the extracted capacitances
   made symmetric by hand, on a scratch copy, both steps read 35.4 ns). And the one pole read at
   -f_c overshot by 0.141 % against the transistors' 0.100 %. Fix: the model carries the two-pole
   fit of gm(f) itself, as tnd = c1/(2 pi) and tnd2 = sqrt(c2)/(2 pi) (meas/ota_fit.py,
   model/ota.va): 7.5 % on that scratch copy; and the NCA gate nets on spines (entry 36) took
   both overshoots out of the band: 1.2 / 1.7 % (rising / falling) at ff_hot. The inputs' wiring
   still differs by ~10 fF (26.2 against 15.6 fF), and gp_n carries ~7 fF more than gp_p.

38. **Cx could not be drawn as one unit** (layout/scnet.tcl, first build). The kit's generator
   draws a cap_cmim up to 30 um a side and refused the schematic's 31.6 um square. Fix: Cx is two
   19.35 x 25.77 um units in parallel (1.503 pF at tt, as the square), and the sampling-phase
   load's devices moved from scnet_p1load into scnet so that the plates are nets of scnet.

39. **Two units drawn under one name** (layout/scnet.tcl, first build: its placement check
   stopped the script). The n side's cells are named by mirroring the p side's, which renamed
   only names ending in _p, so XCi_p2's mirror kept its name and the check found the first unit.
   Fix: names ending in _p1 and _p2 mirror too.

40. **DRC on the logic's 0.3 um NMOS and on two drops of spn** (scnet's first `signoff run
   --only drc`: M2.d 7, M1.b 14, M3.b and V3.b 1). On a finger under 0.5 um the generator's
   column Metal1 overhangs the diffusion, 0.16 um from the widened gate strap, and the source
   column's Metal2 stays under its minimum area; Cs_n's bottom-plate tab dropped 0.39 um from a
   switch's drop of the same net. Fix (layout/draw.tcl): on such fingers the strap starts 0.02
   um higher, the source Metal2 runs down to the rail and the drain Metal1 is widened; the tab
   moved to Cs's centre, and the script now refuses two drops of one net closer than 0.6 um.

41. **The switch bench read Cs 0.93-1.38 pF through the top-plate switch** (bench ron, first cut,
   ss_cold, extracted). Both sides' inputs moved at each window while VCMI carries both sides'
   top-plate currents, and 19 ns after a 0.15 V move left the other side's tail in the window.
   Fix: one side's input moves at a time, 35 ns of settling before each step; every window then
   reads 1.101-1.102 pF.

42. **The output tie's capacitance read 4.25 pF** (bench ron, first cut, tt, extracted). Both
   ends of a tie are held, so its current stays after the step, and the node's charge was the
   difference of two integrals about 90 times larger. Fix: the ties' C comes from a window in
   which the node steps with every switch on it open (2.11 pF at tt).

43. **The READY phase's step missed 0.1 % on the extracted scnet** (bench wakeup, tt and ff_hot,
   extracted core and scnet: 0.105 % and 0.116 %; ss_cold 0.037 %, ss_hot 0.067 %). The first
   integrate phase after reset was about 0.15 mV short of the steady step, where with scnet's
   schematic it was 0.067 mV long (0.043 % at tt); without the schematic's wire-load estimates
   it read 0.066 %. Cause: in reset no p phase runs, so the Cs top plates tpp and tpn had no
   switch closed on them and leaked towards VDDA through the PMOS switches' junctions (1.029 and
   1.002 V at ff_hot at the end of reset, 27 mV apart because the floating bottom plates follow
   the input through the input switches' off capacitance). The first p1 pulled them to VCMI
   6 ns after rst had released the summing nodes, and the top-plate track runs beside the
   summing-node track in the top channel (tpp to vinn 6.99 fF, tpn to vinp 6.30 fF). A probe
   copy of the wakeup deck (ff_hot, extracted, the _lo circuit alone) read the output moving
   +0.282 mV in the first p1 against +0.034 mV in a late p1 from the same level, and the
   first p2 0.066 mV long, together 0.182 mV short, as the bench reads. In a late cycle the
   plates move only a few mV at the start of p1, since they leave p2 at the summing node's
   level. Fix: a 0.5 um PMOS a side ties each top plate to VCMI in reset, as the Cx plates are
   tied (scnet, drawn in the top-plate switch row). With it the bench reads 0.022 % at tt and
   0.019 % at ff_hot (extracted core and scnet, both initial states alike), and the first step
   is the first within 0.1 % (t_ns 1100, was 1350 at ff_hot); ss_cold and ss_hot not rerun yet.

44. **"Trouble with node clk" had one cause: a long first step into a latch's switching** (bench
   settle with 1 pF a side in place of the next stage, the references equal and 20 mV steps,
   ff_hot: "timestep too small ... trouble with node clk" at 800.42 ns, 0.42 ns into a CLK edge;
   the same message as entries 1, 12, 25 and 33 and a cm mismatch sample at ss_cold). With
   ngspice's debug output every node of the solution was NaN, and clk was named only because it is
   the first node of the matrix (it is the first node of every stimulus file; with the references'
   source moved ahead of it the same stall named vcmi). A copy of the kit's PSP model compiled with
   a check on every evaluation showed the history: the step had grown to 200 ps along the CLK
   ramp, whose straight line the truncation error cannot see, and the attempt to cross the
   sequencer flops' switching in that one step sent the cnt_q flop's output to 8.7 V in the first
   Newton iteration and the rst flop's nodes to 455 V and then NaN. The model, compiled through
   OSDI, has no iteration limiting, and ngspice starts every shorter retry from the last iterate
   rather than from the accepted point, so the NaN never left: all retries down to 2.5e-22 s
   failed. The cm bench at ss_cold (nominal sample, no sequencer) showed 13 such excursions of
   5-11 V in one run, in the clock generator's enable latches and NAND stacks and in scnet's DFB
   latch, 8-15 ns after a CLK edge where the step had grown to 1-2 ns over the RC delays; all 13
   recovered, and one that does not ends the run. The 0.2 pF CLK line, the tie cell, rshunt and
   trap had only moved the step sequence. Fix: the benches' stimulus (benches/patterns.py) holds
   the step to about 0.14 ns for 16 ns after every logic edge and over the supply ramp, through
   the truncation error of two 1 pF capacitors driven by quadrature sines of 3.5 ns that touch no
   circuit node; the deck's own limit holds between edges. The same copy of the settle deck then
   ran to its end with no Newton excursion above 3 V, as did the cm bench at ss_cold (13 above
   5 V before), and top at ff_hot without its node shunt, which without the pacer still stopped at
   550.42 ns (function 0.1751 %, 0.1753 % with the shunt; the shunt is gone). The pacer costs
   about 25 % more time points in a record; the loads and draws run since are in the note
   "Robustness of the benches to load and mismatch draws".

45. **The model missed its row by 61 % at ff_hot in the first whole run with scnet drawn**
   (`.ci/run` on a clean clone of 295dd3b, bench model, ff_hot; t_settle_ns of the settle bench
   at tt also rose from 45 to 49.8 ns). Both the transistors and the model showed a kick of about
   0.1 % of the step 52 ns into each stretched integrate phase, where the stimulus moves the next
   cycle's input: a 0.6 V differential step in 1 ns couples through the extracted wiring between
   each input and its Cs bottom plate (inp to spp, ~8 fF) while the plate is held by its reference
   switch. Whether the kick crossed the 0.1 % band decided each step's time (transistors 32.4 and
   52.3 ns, model 52.2 and 52.0 ns). The kick recovers within nanoseconds and leaves no charge, so
   the settle row's error at 100 ns was never touched. Fix: the stimulus moves the input with
   20 ns edges, as a band-limited source does (benches/patterns.py): model_settle 1.16 % at
   ff_hot, t_settle_ns 45.1 ns at tt.

46. **The pm bench lost 8 of its 32 runs to a DFB latch between its states** (the same run, bench
   pm, ss_cold and ss_hot at 85 C: "case A's DFB latch is between states", 16.9 uA from VDDD).
   In the integrate phase the latch holds, so its DC state is a free choice, and gmin stepping
   converged onto the metastable point (lm, q, lf and qb all at 0.55 V); a nodeset alone did not
   steer it. Source stepping from the nodeset found the DFB = 0 state, but used from the start it
   also moved the output common mode at ss, -20 C to 0.557 V. Fix: the deck solves the operating
   point again by source stepping only where the first solution leaves the latch drawing more
   than 1 uA; pm 59.9-69.6 deg at 1 pF over the four corners and both temperatures, the common
   mode 0.601-0.603 V.
47. **DRC M1.b on bias's 0.2 um triode device** (signoff/bias.toml, first layout). The kit's Magic
   generator widens a finger under 0.3 um at its contacts but leaves the gate contact where it
   was, so the two Metal1 shapes were 0.13 um apart (0.18 needed). Fix: draw.tcl moves the gate
   contact and its strap out by the overhang for fingers under 0.3 um; the core's and scnet's
   GDS did not change.
48. **The sequencer's power grid stopped the flow (PDN-0175)** on its 30 x 34 um die: a strap
   pitch of 28.8 um left no room for one VDD/VSS pair. Fix: flow/pdn.tcl with a 40 um pitch,
   one Metal2 strap a net.
49. **The routed netlist sorts its ports** (clk pd ready rst), which would have swapped rst and
   ready in every bench that simulates it. Fix: rtl/v2spice.py takes the port order of the
   synthesised netlist (--ports-like) and stops if the two netlists' ports differ.
50. **clkload0 has no output in the routed netlist**, and v2spice.py stopped on it. Fix: each
   cell's outputs are read from the kit's Verilog models, and a left-out output gets a node of
   its own; a left-out input still stops the script.
51. **6_final.v drops every cell without signal pins**, so a decap would be missing from both the
   simulated and the compared netlist. Fix: netlist_differences compares the simulated SPICE with
   every placed cell of 6_final.def; only cells whose kit SPICE holds no device are exempt.
52. **The extracted clock generator ran out of its windows** (signoff/clkgen.toml, first layout,
   60/27 um resistors). tt rose from 3.0-3.2 to 4.4-4.6 ns of non-overlap and from 1.6-1.7 to
   2.4 ns of lag, and ss_cold missed both maxima: the wiring slows the small gates more than the
   RC. Removing the wiring from that netlist brought tt back to the schematic's figures. Fix: the
   branch nets on Metal5 spines (a1x/a1d from 34-43 to 21-29 fF) and the resistors shortened to
   33/13.5 um.
53. **A track-order cycle in clkgen's rst latch**: placing its pass-device pairs one above the
   other needed two orders of the same tracks at once. Fix: XPi and XNi each in a column of its
   own.
54. **One Metal3 area error at the macro's left edge** (signoff/macro.toml, first drawn macro):
   the CLK, PD and READY tracks ended in a via at x = 0, which left a 0.3 um square of Metal3
   (M3.d, 0.144 um2). Fix: a track that ends in a pin at the macro's edge gets no via there.
55. **p2d's lag missed 3 ns at ss in the macro's context** (bench clkgen in
   signoff/integrator.toml, ss_cold 3.22 ns, ss_hot 3.23 ns). With the extracted scnet and the top
   wiring's extracted loads on the phase lines (p2db 38 fF, p2d 20 fF against the 10 fF the
   bench had assumed), p2d's small drivers fall about 1 ns after p1d's do. Drivers as large as
   p1d's gave 2.17-2.21 ns of lag but 5.71 ns of non-overlap, because the sum of p2's lag and the
   following non-overlap is set by the delay chain. Fix: p2db's NAND at 1.2 um and p2d's
   inverter at 0.8/1.2 um (two fingers each), p1b's NAND at 1.2 um (p1 switched late under its
   33 um of switch gates, which left p1d's lag at 1.12 ns at ff_hot), and Rno 32 um in both
   branches; in the whole run of 806efa8 non-overlap 2.35-4.71 ns and lag 1.22-2.75 ns over the
   four corners. On the way, drawn: the p2d drivers alone with Rno 28.5 um gave 4.77 ns of
   non-overlap and 2.76 ns of lag at ss_cold but left p1d's lag at 1.12 ns at ff_hot; p1b's NAND
   at 1.4 um with Rno 33 um gave 4.58 / 2.75 ns and 1.26 ns, but only 0.10 ns of lag margin in
   clkgen's own bench, where p1b is lighter.

56. **The output common mode sat high through the sampling phase** (bench cm, extracted core,
   nominal sample; the figure vcm_err_p1_mv reads it 0.5 ns before CLK falls). It read +18.8 mV at
   ff_hot and +10.6 mV at tt, against +1.3 and +1.5 mV at the end of the integrate phase, where
   the bench had read it alone; with a mismatch sigma of about 4 mV, ff_hot had no room left
   for the row cm_mismatch_sampling. Cause: as c2 opens, XN2bp/XN2bn leave their channel charge
   and gate feedthrough on vcmfb (with 1.7 fF of wiring from c2). The CM loop brings vcmfb back to
   the CM devices' gate voltage by raising the outputs through Cc, and they stay there until c2
   closes again. Fix: two NMOS dummies on vcmfb gated by c2b, 0.2u/0.3u, each drawn with its drain
   tied to its source at the device. Trials, nominal sample, sampling phase at tt / ss_cold /
   ss_hot / ff_hot with the integrate phase in parentheses:
   - 0.5u dummies, half the switch (drawn): -5.1 / -8.7 / -7.4 / -2.6 mV (+3.1..+4.6). Their gate
     drops couple c2b to vcmfb by 2.46 fF against c2's 1.11 fF, so they overcompensate, most at
     ss_cold, where the switches' channel charge is least.
   - 0.3u and 0.2u dummies (drawn): -2.3 / -7.0 / -5.4 / +1.9 and -0.8 / -6.0 / -4.4 / +4.3 mV.
   - The output-side TGs on c1b/c1, so that vcmfb's switches open while arp is still held, with
     0.5u dummies (extracted netlist edited, tt, ss_cold, ff_hot): +0.9 / +1.8 / +1.2 mV, but the
     integrate phase rose to +6.6..+8.5 mV. Not taken.
   - The switches at 0.3u with no dummy (extracted netlist edited): +8.3 / +5.7 / +5.6 /
     +12.4 mV (+5.2..+6.6). Not taken.
   - Taken: 0.2u dummies with the tied drain (2.27 fF from c2b): -0.1 / -5.5 / -3.9 / +5.0 mV
     (+3.7 / +2.8 / +2.8 / +4.1). In the CI run of a57b2bd, 30 samples a corner:
     cm_mismatch_sampling -15.1..+16.7 mV and cm_mismatch -7.3..+16.1 mV at worst.

## Attempts on limits

- gain (binding row, at least 50 dB) at ss_hot: first cut 42.5 dB; attempt 1, the PMOS output
  cascode 4x wider: 44.1 dB; attempt 2, the PMOS NCA twice as wide with W/L-80 cascodes and the
  vbcp stack's triode device at D's length: 54.2 dB; with the later bias changes 54.5 dB (met).
- ota_match (D_p/D_n agree within 1 %, own row), worst of the four corners on ota_op: first cut
  2.83 % (three corners); attempt 1 (the wider PMOS NCA): 2.96 % at ff_hot; attempt 2 (NMOS A
  cascode 8u, vbcn up): 2.61 % at ss_cold; attempt 3 (6u, centred): 2.0 % at ff_hot; after the
  bias stacks moved to 2.5 uA, a sweep of the vbcn triode device's length: 0.77 % at ss_cold
  (0.47 / 0.77 / 0.45 / 0.12 % at tt / ss_cold / ss_hot / ff_hot), met.
- pm_p1 (sampling-phase margin at its real load, own row, at least 45 deg): first cut 13.1-34.1
  deg; with the sampling-phase load (1.5 pF through a 6 um PMOS to VCMI) 62.8 deg at worst (ff_hot,
  -20 C), met.
- slew_fom (stretch row, at least 1): first cut 0.57-0.63; with the wider PMOS NCA and its
  cascodes 0.66-0.81 (ss_hot 0.66, ff_hot 0.67, tt 0.75, ss_cold 0.81; bench slew, schematic).
  The peak output current is 3.3-3.7x quiescent against the law's 5x: above ~1.4 I0 D leaves
  saturation under its cascode (entry 19). No further attempt: the gain row at ss_hot holds D's
  drain ~0.2 V from the rail, which is what limits the peak.
- model_settle (locked, at most 10 %), the model's time to 0.1 % against the transistors' on the
  rising 0.6 V step (bench model, extracted core): first fit 19.2 % at tt (entry 30); attempt 1,
  the pole after the law: 10.2 % at tt; attempt 2, the CMFB kept beside the model and fnd from
  the two-pole fit read at -f_c (entry 31): 1.8 / 0.14 / 0.58 / 9.07 % at tt / ss_cold / ss_hot /
  ff_hot (the worse of both steps); attempt 3, cin in differential drive (entry 32), the bench
  on the rising step alone: 0.59 / 0.33 / 0.03 / 8.55 %, met. The thin
  corner is ff_hot: there the transistors overshoot the settled value by 0.113 % on the rising
  step (0.080 % on the falling one, which the settle bench also runs: 31.2 ns against 37.1), the
  model by 0.135 %, so both times are set by when an overshoot of about the band's width falls
  back into it. Judged on both steps (bench model, both steps), that attempt read 29.1 % at
  ff_hot (entry 37). Attempt 4, the model carrying both poles of the gm(f) fit, on the core with
  its NCA gate nets on spines: 1.45 / 0.55 / 1.28 / 1.65 % at tt / ss_cold / ss_hot / ff_hot
  (ss_cold on the first layout), met.
- pm (binding row, at least 50 deg; aim 55 deg on the extracted core), worst over 1-20 pF, both
  phases, -20 and 85 C (bench pm; the row sets the temperature, so ss_cold and ss_hot run the
  same cases): first cut 54.8 / 56.1 / 56.1 / 52.8 deg at tt / ss_cold / ss_hot / ff_hot, on the
  estimated integrate-phase network; with case A on scnet's own network (entry 34) and the 10 Mohm
  ties (entry 35) 63.0 / 66.8 / 66.8 / 58.1 deg (still the first layout); attempt 1, the NCA gate
  nets on Metal5 spines (entry 36): 66.5 / 70.4 / 70.4 / 61.9 deg, met. Every worst case is at 1 pF
  and -20 C, in the integrate phase at tt and in the sampling phase elsewhere (the integrate
  phase alone: 66.5 / 70.8 / 70.8 / 62.2 deg).
  pm_p1 at its real load rose from 53.8 to 58.0 deg at worst (ff_hot, 85 C).
- CI's CPU time (at most 150 CPU-min for the whole `.ci/run` with scnet extracted): before, 198
  CPU-min (clean clone of c9ac2f7, scnet a schematic). Attempt 1, shorter records from better
  starting states (20 ns supply ramps, cm's rst after one reset cycle, wakeup 13 and startup 11
  cycles after reset, a 10 ns step limit between edges in cm) and scnet's fingers merged: wakeup
  31 % and startup 48 % cheaper, but the step pacer (entry 44) costs 10-25 % in every clocked
  record and the extracted scnet a few percent more, so the whole run read 195 CPU-min (user
  11692 s, clean clone of aa59f14; the cm bench 4831 s of the ngspice runs' 11541 s). Attempt 2,
  KLU in place of the default sparse solver on the cm bench (tt, nominal): 49.5 against 50.1 s,
  the time is in the devices' evaluation, not the matrix; dropped. Attempt 3, reltol 3e-4 in the
  cm bench alone (tt, nominal): 34.9 against 50.1 s, but vcm_err_mv moved by -0.09 mV and the
  drift by +0.06 mV (1e-3 halved the time and doubled the drift to 0.71 mV, past its row); not
  taken, as the drift row at ss_cold reads 0.40 mV against 0.5. Best figure 195 CPU-min, on the
  pending list; the cm bench's ten cycles after reset are what the CMFB's refresh needs (Cc/(Cc +
  Cr) of an error left per cycle), so a cheaper cm wants a different bench structure, not a
  looser one. Attempt 4, a different structure: the cm bench with the clock generator's
  phases as ideal PWL sources (0.3 ns edges, 3 ns non-overlap, 2 ns lag) in place of its
  transistors (tt, nominal): 20.0 against 45.9 s, with 29644 against 40404 Newton iterations (the
  clock generator's ~110 devices are 40 % of each iteration's device evaluation, and its edges
  hold most of the 0.03-0.08 ns steps in the 16 ns after each CLK edge), but vcm_err_mv moved from
  2.11 to 5.31 mV: the CMFB's switches see the phases' real edges. Not taken. With every block
  drawn, the sequencer routed and the macro's settle row at four corners, the budget grew to
  integrator, core, scnet, bias and clkgen at most 150 CPU-min and the whole `.ci/run` at most
  200; the figures of the last run are on the pending list.
