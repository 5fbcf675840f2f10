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
