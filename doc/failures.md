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

## Attempts on limits still missed

- ota_match (D_p/D_n agree within 1 %, own row): 0 attempts beyond the first cut; best figure
  2.83 % at ff_hot (1.20 % tt, 0.26 % ss_cold). Next try: longer NCA devices.
- sampling-phase margin (the plan's pole placement for p1 at its lightest load, pending): 0
  attempts beyond the first cut; p1 state unloaded 21-24 deg.
- slew_fom (stretch row): 0 attempts; 0.57-0.63 against 1 (peak output current 2.7-3.2x
  quiescent where the square law gives 5x: the NCA devices run in moderate to weak inversion).
- overload_recovery (own row: steps within 0.1 % again from the 3rd integrate phase after 8
  cycles past range with DFB held; bench overload): 0 attempts; 13.3 % tt, 5.9 % ss_cold, 9.8 %
  ss_hot, 17.7 % ff_hot (schematic, `signoff sim` of the overload bench at each corner). No
  latch: the OTA current returns within 0.15 % and the steps are within 0.013 % from the first
  phase that starts within +-0.3 V (the 6th-7th). Cause: the outputs sit at the rails and the
  summing nodes end 0.72 V apart (tt), charge that the quantiser's 0.3 V steps take 4-6 phases to
  unwind. Next try: drop that charge (clamp the summing nodes' excursion, or reset on overload).
