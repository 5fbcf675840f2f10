# Sequencer layout

The wake-up sequencer (rtl/wake_seq.sv) is placed and routed by the kit's stock OpenROAD flow,
platform ihp-sg13g2, on a die of its own. `make rtl` runs the flow from synthesis to the finish
step in build/rtl/flow, and rtl/v2spice.py turns the routed netlist into build/rtl/wake_seq.spice,
which every bench that holds the sequencer includes. The gates that are simulated are therefore
the gates of the routed GDS (results/ihp-sg13g2/wake_seq/base/6_final.gds), which the macro will
place. The flow bench (flow/run.sh) judges that same run and does not run the flow again.

## Die and rows

- Die 30.72 x 34.02 um (1045 um2), origin at its south-west corner.
- Core 1.92 to 28.80 um in x, 3.78 to 30.24 um in y: seven rows of 56 sites (711 um2).
- The cells take 381 um2, so the core is 54 % full. One row height is left free above and below
  the rows for the pins' wires.
- The GDS holds every standard cell's full geometry (Activ, GatPoly, Cont, Metal1, NWell), not
  abstract views. Its bounding box is the die, (0, 0) to (30.72, 34.02) um.
- Fill is sg13g2_fill_1 and sg13g2_fill_2 only (97 cells), so no device is added as fill.

## Power

We use a grid of our own (flow/pdn.tcl) with no rings. The rows' Metal1 rails (0.44 um, the
followpins) are joined by one upright Metal2 strap a net, 1.0 um wide, which runs over the whole
height of the die. Both straps are pins, so a top level can strap to them at the south or the
north edge.

| net | layer | x (um) | y (um) |
|---|---|---|---|
| VSS | Metal2 | 3.82 to 4.82 | 0 to 34.02 |
| VDD | Metal2 | 22.10 to 23.10 | 0 to 34.02 |

The rails at y = 3.78, 11.34, 18.90 and 26.46 um are VSS, and those at 7.56, 15.12, 22.68 and
30.24 um are VDD. They span the core (x = 1.92 to 28.80 um) and stop short of the die's west and
east edges.

## Signal pins

The pins are placed by flow/pins.tcl at fixed positions on the south edge, the edge that faces
the top's wires. Each is 0.2 x 1.0 um of Metal2 from the die's edge inwards. Their x positions
are multiples of 3.36 um, so they lie on both the 0.42 um and the 0.48 um track grids.

| pin | direction | layer | edge | x (um, centre) | y (um) |
|---|---|---|---|---|---|
| clk | input | Metal2 | south | 10.08 | 0 to 1.0 |
| pd | input | Metal2 | south | 13.44 | 0 to 1.0 |
| rst | output | Metal2 | south | 16.80 | 0 to 1.0 |
| ready | output | Metal2 | south | 20.16 | 0 to 1.0 |

## Cells added by the flow

Synthesis gives 11 cells: five sg13g2_dfrbpq_1, two sg13g2_inv_1, sg13g2_nand2b_1,
sg13g2_xnor2_1, sg13g2_a21o_1 and sg13g2_tiehi. The routed netlist holds 20 cells with devices.
The flow adds these nine, and all of them are now simulated:

| instance | cell | role |
|---|---|---|
| clkbuf_0_clk | sg13g2_buf_1 | clock tree root |
| clkbuf_1_0__f_clk, clkbuf_1_1__f_clk | sg13g2_buf_1 | clock tree leaves |
| clkload0 | sg13g2_inv_1 | clock tree dummy load, output open |
| hold5, hold6 | sg13g2_dlygate4sd3_1 | hold repair into sync_q[1] and ready |
| input2 | sg13g2_buf_1 | pd port buffer |
| output3, output4 | sg13g2_buf_1 | ready and rst port buffers |

The tie cell is renamed by the flow (sync_q[0]$_DFF_PP0__1) and kept. The routed netlist lists
its ports in sorted order, so v2spice keeps the RTL's order (clk pd rst ready) from the
synthesised netlist. The dummy load's output is left out of the routed netlist and gets a node of
its own. The fill cells hold no devices in the kit's SPICE and are left out.

The flow_netlist row now compares every placed component of the routed DEF with the simulated
subcircuit. A placed cell with devices that is not simulated counts, as does a simulated cell
that is not placed, so no added buffer is allowed.

## Figures

All figures below come from `make rtl` and the benches run on the code of commit 64d29e4.

| figure | value |
|---|---|
| violations (DRC, antenna, max slew, cap, fanout) | 0 |
| setup slack, worst of slow and fast | 0.481 ns |
| hold slack, worst of slow and fast | 0.081 ns |
| netlist_differences | 0 |
| flow wall time (`make rtl`, one core) | 41.5 s |
| flow CPU time (user + system) | 43.6 s |

The worst setup path is the rst output, whose budget is 1.5 ns after the clock edge. The logic
bench (11611 checks) and the reset test find no failure on the routed netlist. In seq at tt,
rst falls 3.004 periods after the first rising CLK edge that follows the fall of PD (1 ns after
the 4th edge), and rst rises 0.641 ns after PD.

The whole-circuit bench top_tt at tt was run before and after the change
(`signoff sim signoff/integrator.toml top_tt --corner tt`, one thread):

| netlist | error_pct | steps | CPU time |
|---|---|---|---|
| synthesised, 11 cells | 0.1929 | 24 | 287 s |
| routed, 20 cells | 0.1928 | 24 | 326 s |

The nine added cells cost 14 % more CPU time in this bench.
