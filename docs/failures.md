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
