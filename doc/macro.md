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
| core | above scnet, mirrored in x | 114.14 x 139.20 |
| bias | right of the core | 50.40 x 45.90 |
| clkgen | left of the core, at the left edge | FIXME |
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
a summing-node, output or bias track. Channel G2 (between clkgen and the sequencer) holds the
sequencer's supplies, rst, pd, clk and ready, and clkgen's inputs. Four columns east of clkgen
take rst, pd, VDDD and VSS down to G1.

## Pins

Pins are Metal3 on the bottom edge (scnet's edge lines carried down to it), Metal3 on the top
edge (IBIAS) and Metal4 on the left edge (CLK, PD, READY). Positions are from the LEF of the
last build (x, y of the pin's edge point, um).

FIXME

## Figures

FIXME
