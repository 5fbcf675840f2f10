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
of row C, where p2db's and p2d's smaller drivers take one finger each against two for p1db and
p1d. Each band is a PMOS row over a Metal4
channel over an NMOS row. The PMOS drops come down into the channel and the NMOS drops come up.

| band | contents, a side |
|---|---|
| A | the NOR3, Dno's driver, the idle NOR2 and its inverter; the two CLK inverters on the axis |
| B | Dlag's receiver chain, the rst latch, the c phase inverters |
| C | Dno's receiver chain, Dlag's driver, the p gates (p1db and p1d in two fingers) |

- Between the rows and the axis stand the delay elements of each side: Rno (rppd, 33 um) at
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

The bounding box is x -60.27 to 55.24 um and y -55.43 to 0.60 um. Every pin is on Metal3 at the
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

No transistor size changed. The margins are 0.29 to 0.35 ns on non-overlap and 0.21 to 0.25 ns
on lag.

## Results

Extracted figures are from `signoff run signoff/clkgen.toml` (SIGNOFF PASS). Schematic figures
are from `signoff sim signoff/clkgen.toml clkgen --corner tt --schematic` with the former 60/27 um
resistors.

| figure | schematic tt | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| non-overlap, min (ns) | 3.018 | 2.991 | 4.435 | 4.318 | 2.290 | at least 2 |
| non-overlap, max (ns) | 3.225 | 3.163 | 4.647 | 4.553 | 2.431 | at most 5 |
| lag, min (ns) | 1.623 | 1.755 | 2.710 | 2.713 | 1.245 | at least 1 |
| lag, max (ns) | 1.714 | 1.766 | 2.787 | 2.763 | 1.269 | at most 3 |
| VDDD current (uA) | | 7.30 | 6.62 | 6.66 | 8.30 | at most 30 (tt) |
| power-down current (nA) | | 1.75 | 0.53 | 1.79 | 39.7 | at most 50 |
| p pulses during rst | | 0 | 0 | 0 | 0 | 0 |

The two branches' non-overlaps differ by at most 0.24 ns (ss_hot), against 0.21 ns on the
schematic at tt.

Figures printed by the script (build/layout/clkgen.log): 115.51 x 56.03 um, 6472 um2; 108
devices (114 fingers); narrowest space beside a wide line 0.230 um. The extraction holds 507 fF
of wiring capacitance.

## In the integrator's configuration

signoff/integrator.toml now simulates clkgen's extraction too, with the extracted scnet as its
load. `signoff sim signoff/integrator.toml clkgen --corner tt` gave these figures before and after
the change:

| figure | schematic, 60/27 um | extracted, 33/13.5 um |
|---|---|---|
| non-overlap (ns) | 2.963 to 3.232 | 2.984 to 3.230 |
| lag (ns) | 1.495 to 1.885 | 1.477 to 1.993 |
| VDDD current (uA) | 7.33 | 10.11 |
| power-down current (nA) | 1.47 | 1.58 |

With scnet's extraction as the load, the two lags differ by 0.52 ns, against 0.01 ns with its
schematic in clkgen's own bench. p2d falls later than p1d. At ss_cold the same command gives
non-overlap 4.406 to 4.802 ns and lag 2.167 to 3.096 ns, so clk_lag_max misses by 0.1 ns there.
The slow edge is p2d's, whose drivers (Xg2db 1u, Xg2d 0.5u/0.8u) are a third of p1d's. Drawing
them as large as p1d's brought the lag at ss_cold to 2.167 to 2.208 ns but the non-overlap to
5.707 ns, because p2d then falls earlier against p1's rise. The sum of the two is set by the
delay chains, so the drivers alone cannot meet both at ss_cold. That change was not kept.

## Simulation time

The clkgen bench on the extraction takes about 110 s of CPU time at each corner on one thread:

| corner | CPU time (s) |
|---|---|
| tt | 109.2 |
| ss_cold | 108.8 |
| ss_hot | 106.5 |
| ff_hot | 110.3 |
