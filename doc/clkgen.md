# Clock generator layout

clkgen (ip/clkgen.spice) is drawn by layout/clkgen.tcl on the kit's generators, in the fixed
wiring scheme of the core and scnet: rows of devices, Metal4 channels, Metal3 drops, no router.
`make layout` writes build/layout/clkgen.gds and `make extract` the extraction that every bench
holding clkgen simulates (build/layout/clkgen_merged.spice, fingers merged by
layout/merge_fingers.py). signoff/clkgen.toml judges it alone: DRC, LVS, extraction and the
non-overlap, lag, current and reset rows at the four corners, with the clkgen bench loading the
phases with scnet's schematic.

![clkgen layout](clkgen_layout.png)

## Floorplan

Branch 1 (a1, p1, c1) is left of the axis x = 0 and branch 2 is its mirror image, device for
device, so that the two non-overlaps see the same wiring. The exceptions are the p drivers in
row C, where branch 1 carries the heavier loads. p2b's NAND is 1 um against 1.2 um for p1b's.
p2db's and p2d's drivers have the same two fingers as p1db's and p1d's, but narrower ones (0.6 um
against 1 um in the NAND, 0.6/0.4 um against 1.25/0.75 um in the inverter). Each band is a PMOS
row over a Metal4 channel over an NMOS row. The PMOS drops come down into the channel and the NMOS drops come up.

| band | contents, a side |
|---|---|
| A | the NOR3, Dno's driver, the idle NOR2 and its inverter; the two CLK inverters on the axis |
| B | Dlag's receiver chain, the rst latch, the c phase inverters |
| C | Dno's receiver chain, Dlag's driver, the p gates (p1db and p1d in two fingers) |

- Between the rows and the axis stand the delay elements of each side: Rno (rppd, 32 um) at
  |x| = 6 um, Rlag (13.5 um) at 7.5 um and the two 100 fF MIM units at 9 to 18.3 um. Each RC
  node (resistor end, top plate, receiver gate) lies within one channel: nno in C, nlag in B.
  The capacitors' tabs point down into their channel and their bottom plates are on vss.
- The driven end of each resistor reaches its driver's channel by a Metal3 drop, so the extra
  wire is on the low-impedance node.
- A branch's net that appears in more than one band (a1x, a1d, ina1, ina1b, en1) joins its
  tracks with a Metal5 spine among its drops. The cross-coupled a1d and a2d cross the axis in
  channel A only.
- In each channel the track order follows the drops: where a PMOS drop and an NMOS drop of two
  nets share an x, the PMOS's net runs above. The script derives the order and stops on a cycle.
  Such a cycle is why the latch's pass devices XPi and XNi stand alone in their columns.
- Each row group has its own tap strip (n-tap on vddd in the nwell, p-tap on vss), so the largest
  distance from an N+ area to a substrate tie is 2.05 um (LU.b allows 20 um).

## Pins

The bounding box is x -60.27 to 56.77 um and y -55.63 to 0.60 um. Every pin is on Metal3 at the
block's edge, except vddd and vss.

| pin | edge | x (um) |
|---|---|---|
| clk | north | -57.32 |
| pd | north | -58.02 |
| rst | north | -58.72 |
| p1, p1b, p1d, p1db | south | -3.85, -3.15, -2.45, -1.75 |
| p2, p2b, p2d, p2db | south | -1.05, -0.35, 0.35, 1.05 |
| c1, c1b, c2, c2b | south | 1.75, 2.45, 3.15, 3.85 |

vddd and vss run as full-width Metal4 tracks in every channel, from the west edge to the east
edge, joined by Metal3 lines at both edges. They are labelled in channel A at the west edge
(vddd at y = -4.15 um, vss at y = -13.95 um).

## Kit traps

- Magic writes rppd without EXTBlock (111/0). layout/extblock.py copies each rppd cell's SalBlock
  onto EXTBlock after Magic writes the GDS, as the kit's own rppd cell draws it (the Makefile's
  GDS rule runs it for every drawn block).
- The resistors are drawn with `bar 0` and `guard 0` and are straight, so no bend correction
  applies. The MIM units use no guard ring, so they stay cap_cmim.
- Magic extracts each rppd body as a floating net that carries only its coupling capacitance.
  This is harmless in simulation.

## Timing repair

With the schematic's Rno = 60 um and Rlag = 27 um, the first extraction missed the windows at
ss_cold. On the first layout, with the branch nets on edge lines at the block's sides, tt gave
non-overlap 4.38 to 4.61 ns and lag 2.44 to 2.46 ns, and ss_cold missed both maxima. Stripping
all wiring from that netlist (a hand run of signoff's tt deck) brought tt back to the schematic's
figures (2.88 to 3.08 ns against 3.02 to 3.23 ns), so the wiring alone was to blame. It slows the
gates more than the RC: a1x and a1d carried 34 to 43 fF, each RC node 8 to 10 fF. The gates' part
of each delay, and its spread over the corners, then dominates. We took two measures:

- The branch nets moved from edge lines to Metal5 spines, so a1x and a1d now carry 21 to 29 fF.
  With 60/27 um this still gave 6.15 to 6.40 ns and 3.60 to 3.65 ns at ss_cold.
- The resistors were shortened to Rno = 33 um and Rlag = 13.5 um. The slopes came from hand runs
  of signoff's decks with the lengths edited in the extracted netlist, at 40 um and 16 um
  (0.064 ns/um at ss_cold, 0.035 to 0.040 ns/um at ff_hot). These lengths centre both windows
  between ss_cold and ff_hot.

No transistor size changed in that step. It left margins of 0.29 to 0.35 ns on non-overlap and
0.21 to 0.25 ns on lag in clkgen's own bench.

## Phase drivers in the integrator's configuration

signoff/integrator.toml simulates clkgen's extraction with the extracted scnet and the top
wiring's extracted loads on the phase lines (benches/clkgen.sp). There the p drivers were sized
for loads that differ from the real ones. p2db carries 38 fF of top wiring behind drivers a third
of p1db's and p1d's (NAND 1 um, inverter 0.5/0.8 um), and p1b drives 33 um of switch gate against
p2b's 20 um through the same 1 um NAND. With those drivers and Rno = 33 um,
`signoff sim signoff/integrator.toml clkgen --corner C` gave:

| corner | non-overlap (ns) | lag (ns) |
|---|---|---|
| tt | 3.065 to 3.108 | 1.481 to 2.067 |
| ss_cold | 4.507 to 4.596 | 2.173 to 3.223 |
| ss_hot | 4.416 to 4.476 | 2.225 to 3.228 |
| ff_hot | 2.383 to 2.431 | 1.119 to 1.479 |

The long lag is p2d's, and the short one (1.12 ns at ff_hot) is p1d's. Note that p2's lag and
the non-overlap after it (p1 rising after p2d falls) add up to the time from p2 falling to p1
rising, which is set by Dlag, the NOR3, Dno and p1's own drivers. Faster p2d drivers alone only
move time from that lag into that non-overlap. A 2 um NAND and a 1/1.6 um inverter took the lag
to about 2.3 ns but the non-overlap to about 5.6 ns at ss_cold. We changed three things:

- p2db's NAND is 1.2 um and p2d's inverter 0.8/1.2 um, in two fingers as in branch 1. This
  takes p2d's lag at ss_cold from 3.22 ns to 2.75 ns.
- p1b's NAND (Xg1b) is 1.2 um. p1 then rises and falls earlier, which lengthens p1d's lag and
  shortens the non-overlap after p2d, the one that set the maximum.
- Rno is 32 um in both branches. It moves the non-overlap by 0.064 ns/um at ss_cold and
  0.040 ns/um at ff_hot.

The sizes came from hand runs of signoff's ss_cold and ff_hot decks with the widths and lengths
edited in the extracted netlist. A 1.4 um Xg1b with Rno = 33 um was drawn first and met every
row in this configuration with 0.25 ns of margin. In clkgen's own bench, where p1b is lighter, it
took p1d's lag at ss_cold to 2.90 ns, so 1.2 um is the size that leaves margin in both benches.

The drawn result, from `signoff sim signoff/integrator.toml clkgen --corner C` on the extraction
of this layout:

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| non-overlap, min (ns) | 3.017 | 4.447 | 4.360 | 2.347 | at least 2 |
| non-overlap, max (ns) | 3.205 | 4.714 | 4.624 | 2.493 | at most 5 |
| lag, min (ns) | 1.642 | 2.459 | 2.496 | 1.222 | at least 1 |
| lag, max (ns) | 1.761 | 2.755 | 2.746 | 1.258 | at most 3 |
| VDDD current (uA) | 11.16 | 10.13 | 10.15 | 12.52 | at most 30 (tt) |
| power-down current (nA) | 1.63 | 0.51 | 1.80 | 40.3 | at most 50 |
| p pulses during rst | 0 | 0 | 0 | 0 | 0 |

The margins there are 0.29 ns on the non-overlap maximum (ss_cold), 0.35 ns on its minimum
(ff_hot), 0.25 ns on the lag maximum (ss_cold) and 0.22 ns on its minimum (ff_hot). The two
branches' lags now differ by at most 0.30 ns (ss_cold), against 1.05 ns before.

## Results in clkgen's own bench

Extracted figures are from `signoff run signoff/clkgen.toml` (SIGNOFF PASS), whose bench loads
the phases with scnet's schematic. Schematic figures are from
`signoff sim signoff/clkgen.toml clkgen --corner tt --schematic`.

| figure | schematic tt | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| non-overlap, min (ns) | 1.937 | 3.020 | 4.465 | 4.365 | 2.319 | at least 2 |
| non-overlap, max (ns) | 1.987 | 3.066 | 4.479 | 4.401 | 2.369 | at most 5 |
| lag, min (ns) | 1.130 | 1.723 | 2.735 | 2.700 | 1.206 | at least 1 |
| lag, max (ns) | 1.259 | 1.825 | 2.828 | 2.829 | 1.314 | at most 3 |
| VDDD current (uA) | 5.46 | 8.34 | | | | at most 30 (tt) |
| power-down current (nA) | 1.68 | 1.80 | 0.54 | 1.83 | 40.5 | at most 50 |
| p pulses during rst | 0 | 0 | 0 | 0 | 0 | 0 |

The schematic holds none of the wiring that the delays were cut for, so its non-overlap at tt
(1.937 ns) falls under the 2 ns row. The rows are judged on the extraction only.

Figures printed by the script (build/layout/clkgen.log): 117.04 x 56.23 um, 6581 um2; 108
devices (120 fingers). layout/kit_rules.py on the block's GDS (commit 806efa8) gives the
narrowest space beside a wide line over a run above 1 um: 0.270 um on Metal1 and 1.400 um on
Metal2-5. The extraction holds 509 fF of wiring capacitance.

## Simulation time

The clkgen bench on the extraction takes about 110 s of CPU time at each corner on one thread:

| corner | CPU time (s) |
|---|---|
| tt | 109.2 |
| ss_cold | 108.8 |
| ss_hot | 106.5 |
| ff_hot | 110.3 |
