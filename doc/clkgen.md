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
device, so that the two non-overlaps see the same wiring. The one exception is at the outer end
of row C, where p2db's and p2d's drivers have the same two fingers as p1db's and p1d's but
narrower ones (0.6 um against 1 um in the NAND, 0.6/0.4 um against 1.25/0.75 um in the
inverter). Each band is a PMOS row over a Metal4 channel over an NMOS row. The PMOS drops come down into the channel and the NMOS drops come up.

| band | contents, a side |
|---|---|
| A | the NOR3, Dno's driver, the idle NOR2 and its inverter; the two CLK inverters on the axis |
| B | Dlag's receiver chain, the rst latch, the c phase inverters |
| C | Dno's receiver chain, Dlag's driver, the p gates (p1db and p1d in two fingers) |

- Between the rows and the axis stand the delay elements of each side: Rno (rppd, 28.5 um) at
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
  distance from an N+ area to a substrate tie is 1.85 um (LU.b allows 20 um).

## Pins

The bounding box is x -60.27 to 56.77 um and y -55.43 to 0.60 um. Every pin is on Metal3 at the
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

## Lag of p2d in the integrator's configuration

signoff/integrator.toml simulates clkgen's extraction with the extracted scnet and the top
wiring's extracted loads on the phase lines (benches/clkgen.sp). There the two lags differ,
because p2db carries 38 fF of top wiring and its drivers (NAND 1 um, inverter 0.5/0.8 um) were a
third of p1db's and p1d's. With those drivers and Rno = 33 um,
`signoff sim signoff/integrator.toml clkgen --corner C` gave:

| corner | non-overlap (ns) | lag (ns) |
|---|---|---|
| tt | 3.065 to 3.108 | 1.481 to 2.067 |
| ss_cold | 4.507 to 4.596 | 2.173 to 3.223 |
| ss_hot | 4.416 to 4.476 | 2.225 to 3.228 |
| ff_hot | 2.383 to 2.431 | 1.119 to 1.479 |

The long lag is p2d's. Note that p2's lag and the non-overlap after it (p1 rising after p2d
falls) add up to the time from p2 falling to p1 rising, which is set by Dlag, the NOR3 and Dno.
Faster p2d drivers only move time from that lag into that non-overlap. At ss_cold the sum was
7.82 ns against 8 ns for both maxima, so we changed two things together:

- p2db's NAND is 1.2 um and p2d's inverter 0.8/1.2 um, each in two fingers as in branch 1. At
  ss_cold this takes p2d's lag from 3.22 ns to 2.76 ns.
- Rno is 28.5 um in both branches, against 33 um. This takes 0.064 ns/um off the non-overlap at
  ss_cold and 0.040 ns/um at ff_hot, where the non-overlap after p1d sets the minimum.

The sizes came from hand runs of signoff's ss_cold and ff_hot decks with the widths and lengths
edited in the extracted netlist:

| p2db NAND (um) | p2d inverter n/p (um) | Rno (um) | ss_cold non-overlap max (ns) | ss_cold lag max (ns) | ff_hot non-overlap min (ns) |
|---|---|---|---|---|---|
| 1 | 0.5/0.8 | 33 | 4.596 | 3.223 | 2.383 |
| 2 | 1/1.6 | 33 | 5.562 | 2.281 | |
| 1.5 | 1/1.6 | 33 | 5.380 | 2.450 | |
| 1.5 | 0.8/1.28 | 33 | 5.276 | 2.555 | |
| 1.25 | 0.75/1.2 | 33 | 5.095 | 2.728 | |
| 1.2 | 0.8/1.2 | 29.5 | 4.867 | 2.725 | 2.240 |
| 1.2 | 0.8/1.2 | 28 | 4.770 | 2.726 | 2.181 |

The lag minimum at ff_hot stayed at 1.12 ns in the ff_hot runs, because it is p1d's and branch 1 did not
change. 28.5 um splits the margin between the non-overlap maximum at ss_cold and its minimum at
ff_hot.

The drawn result, from `signoff sim signoff/integrator.toml clkgen --corner C` on the extraction
of this layout:

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| non-overlap, min (ns) | 2.854 | 4.223 | 4.153 | 2.203 | at least 2 |
| non-overlap, max (ns) | 3.198 | 4.769 | 4.686 | 2.471 | at most 5 |
| lag, min (ns) | 1.482 | 2.173 | 2.228 | 1.120 | at least 1 |
| lag, max (ns) | 1.763 | 2.758 | 2.750 | 1.260 | at most 3 |
| VDDD current (uA) | 11.12 | 10.10 | 10.12 | 12.46 | at most 30 (tt) |
| power-down current (nA) | 1.60 | 0.51 | 1.78 | 40.1 | at most 50 |
| p pulses during rst | 0 | 0 | 0 | 0 | 0 |

The margins there are 0.23 ns on the non-overlap maximum, 0.20 ns on its minimum, 0.24 ns on the
lag maximum and 0.12 ns on its minimum.

## Results in clkgen's own bench

Extracted figures are from `signoff run signoff/clkgen.toml` (SIGNOFF PASS), whose bench loads
the phases with scnet's schematic. Schematic figures are from
`signoff sim signoff/clkgen.toml clkgen --corner tt --schematic`.

| figure | schematic tt | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| non-overlap, min (ns) | 1.795 | 2.852 | 4.233 | 4.150 | 2.170 | at least 2 |
| non-overlap, max (ns) | 1.880 | 2.951 | 4.340 | 4.279 | 2.268 | at most 5 |
| lag, min (ns) | 1.131 | 1.721 | 2.728 | 2.699 | 1.206 | at least 1 |
| lag, max (ns) | 1.216 | 1.768 | 2.735 | 2.733 | 1.277 | at most 3 |
| VDDD current (uA) | 5.44 | 8.33 | | | | at most 30 (tt) |
| power-down current (nA) | 1.66 | 1.78 | 0.54 | 1.81 | 40.4 | at most 50 |
| p pulses during rst | 0 | 0 | 0 | 0 | 0 | 0 |

The schematic holds none of the wiring that the delays were cut for, so its non-overlap at tt
(1.795 ns) falls under the 2 ns row. The rows are judged on the extraction only.

Figures printed by the script (build/layout/clkgen.log): 117.04 x 56.03 um, 6558 um2; 108
devices (120 fingers); narrowest space beside a wide line 0.180 um. The extraction holds 508 fF
of wiring capacitance.

## Simulation time

The clkgen bench on the extraction takes about 110 s of CPU time at each corner on one thread:

| corner | CPU time (s) |
|---|---|
| tt | 109.2 |
| ss_cold | 108.8 |
| ss_hot | 106.5 |
| ff_hot | 110.3 |
