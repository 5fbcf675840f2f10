# Macro layout

The macro `integrator` is one GDS and one LEF (build/layout/integrator.gds and .lef), written by
layout/integrator.tcl in Magic. The script places the four drawn blocks and the sequencer's
routed GDS, joins them with fixed straps and labels the pins. It routes nothing: every strap is
a Metal3 column in a block's own edge-line column or in a gap between blocks, or a Metal4 track
in one of two channels. layout/ports.py reads each block's port shapes from its GDS for it, so
the straps follow a block that moves its pins.

## Floorplan

| block | place | size (um) |
|---|---|---|
| scnet | along the bottom edge | 348.46 x 81.72 |
| core | above scnet, mirrored in x | 114.14 x 139.90 |
| bias | right of the core | 50.40 x 45.90 |
| clkgen | left of the core, at the left edge | 117.04 x 56.23 |
| wake_seq | above clkgen | 30.72 x 34.02 |

The core is mirrored so that its inp line lands over scnet's vinp track and inn over vinn. The
summing nodes then run straight down, on Metal3 in the core's edge-line column and on Metal5
over scnet's top rows, to a via on scnet's own track. The price is one crossing of the two
outputs in the channel, where outp's column passes outn's track at a right angle.

Channel G1 (30 um) lies between scnet and the blocks above it. Its tracks are ordered from scnet
upwards:

1. outp, outn and vcmo at 1.4 um pitch, then vcmfb (the core's vcmfb and vcmg joined) and the
   four bias lines;
2. VDDA and VSS, 1 um wide, which shield the analog tracks below from the phases above;
3. pd, rst, the CMFB phases c1, c1b, c2, c2b and the eight p phases;
4. VDDD, 1 um wide.

Every column meets the tracks it does not join at right angles, and no phase track runs beside
a summing-node, output or bias track. Below the core each of its edge lines continues down its own
column, so the columns keep the core's own order: the CMFB phases, rst and pd outermost, then
the bias lines and vcmo, then the input (the c1 column runs 3.5 um from inp's over about 14 um,
with vbn, vbcp and vcmo between them). Channel G2 (between clkgen and the sequencer) holds the
sequencer's supplies, rst, pd, clk and ready, and clkgen's inputs. Four columns east of clkgen
take rst, pd, VDDD and VSS down to G1.

## Pins

The outline is 355.19 x 255.62 um (90794 um2), with its origin at the lower left corner. Every
pin is 0.3 um wide and ends on the outline. The names in the GDS and LEF are lower case.

| pin | direction | use | layer | side | position (um) |
|---|---|---|---|---|---|
| vddd | inout | power | Metal3 | bottom | x = 10.48 |
| vrefn | inout | signal | Metal3 | bottom | x = 11.18 |
| vrefp | inout | signal | Metal3 | bottom | x = 11.88 |
| vcmo | inout | signal | Metal3 | bottom | x = 12.58 |
| vcmi | inout | signal | Metal3 | bottom | x = 13.28 |
| vdda | inout | power | Metal3 | bottom | x = 13.98 |
| vss | inout | ground | Metal3 | bottom | x = 14.68 |
| inp | inout | signal | Metal3 | bottom | x = 16.08 |
| outp | inout | signal | Metal3 | bottom | x = 17.48 |
| dfb | input | signal | Metal3 | bottom | x = 6.28 |
| outn | inout | signal | Metal3 | bottom | x = 340.44 |
| inn | inout | signal | Metal3 | bottom | x = 341.84 |
| ibias | inout | signal | Metal3 | top | x = 243.88 |
| pd | input | signal | Metal4 | left | y = 175.40 |
| clk | input | clock | Metal4 | left | y = 176.10 |
| ready | output | signal | Metal4 | left | y = 176.80 |

The supply pins are narrow because the macro draws at most a few hundred uA. The LEF (Magic's
`lef write -hide`) blocks every metal layer over the whole outline except the pins.

Besides GDS and LEF, a chip's top level can take ip/integrator.v, a Verilog black box of the ports
(supplies under USE_POWER_PINS), and ip/integrator.sym, an xschem symbol whose pin order is the
subcircuit's.

## Figures

From `make build` and `signoff run signoff/macro.toml` on commit a57b2bd (the CI run's commit):

- LVS of the whole macro against ip/integrator.spice (the blocks' schematics and the routed
  sequencer's standard cells): 516 devices and 253 nets, a unique match.
- Extraction: 727 MOS fingers, merged into 485 devices for simulation; 3548 fF of wiring in all.
- The kit's two measured rules over the flattened macro (layout/kit_rules.py): every N+ area
  outside a well within 4.90 um of a substrate tie (LU.b, at most 20 um); the narrowest space
  beside a wide line 0.220 um on Metal1 (in the sequencer's standard cells, at least 0.22), 0.300
  um on Metal2 to 5 (at least 0.24), 2.000 um beside lines whose width and run pass 10 um (at
  least 0.6); no TopMetal2 is drawn.
- DRC clean, LEF check passed, the top fault (the c1 and c1b straps swapped) caught by LVS.

The top wiring's load on each net (layout/wire_loads.py: the macro's extraction less the blocks'
own, lumped to ground) comes to 1000 fF over 35 nets:

| nets | load (fF) |
|---|---|
| vinp, vinn (summing nodes) | 13.6, 13.9 |
| outp, outn | 23.4, 25.6 |
| vcmo, vcmfb | 37.6, 8.8 |
| vbn, vbcn, vbcp, ibcm | 18.3, 43.6, 32.2, 47.9 |
| p1, p1b, p1d, p1db | 12.8, 17.3, 29.5, 24.4 |
| p2, p2b, p2d, p2db | 24.1, 16.7, 19.6, 38.2 |
| c1, c1b, c2, c2b | 48.8, 44.5, 25.4, 16.0 |
| rst, pd, clk, ready | 90.6, 78.6, 10.2, 5.5 |
| vdda, vddd | 81.4, 110.1 |

The summing nodes' share adds about 13.7 fF to the 61 fF that scnet puts on each, so beta falls
by about 0.4 % of itself. The decks of signoff/integrator.toml include these loads through
build/layout/integrator_wired.spice. The phase lines' loads were also carried into the clock
generator's bench, where they made p2d's lag miss its 3 ns before the drivers were resized
(doc/failures.md, entry 55).

## Settling on the flat extraction

signoff/macro.toml runs the settle bench on the macro's flat extraction, every block and the top
wiring drawn (the error 100 ns after the 0.6 V step, the worse of both directions):

| corner | error | time to 0.1 % |
|---|---|---|
| tt | 0.0018 % | 45.6 ns |
| ss_cold | 0.0011 % | 62.9 ns |
| ss_hot | 0.0038 % | 72.5 ns |
| ff_hot | 0.0028 % | 33.7 ns |

A run took 438-464 CPU-s in the CI run of a57b2bd, on a machine about 2.4 times slower per run
than the one that first timed it (182 s at ss_cold, before the row landed).
