# Switch network layout and switch bench

scnet (ip/scnet.spice) is drawn by layout/scnet.tcl on the kit's generators, in the fixed wiring
scheme of the core: rows of devices, Metal4 channels with one track a net, Metal3 drops and edge
lines, no router. Its drawing primitives are in layout/draw.tcl. `make layout` writes
build/layout/scnet.gds and `make extract` the extraction that every bench holding scnet
simulates (build/layout/scnet_merged.spice, fingers merged by layout/merge_fingers.py).
signoff/scnet.toml judges it alone: DRC, LVS, extraction and the switch_tau row at the four
corners, and the layout fault ci_unit_other_side.

![scnet layout](scnet_layout.png)

## Floorplan

The block is mirrored about x = 0, the p side left. From the top:

| band | contents |
|---|---|
| G_U | gate tracks of the top-plate switches: p1b, p2b, rstbi |
| U | PMOS row over Cs: the top-plate switches scm and ssm, the summing-node tie tin and the top-plate tie XPt |
| C_U | top-plate channel: tpp/tpn, vinn/vinp, with VCMI and VDDA above them and VSS below |
| array | Cx_p1 Cx_p2 D Ci_p1 Cs_p Ci_p2 \| Ci_n2 Cs_n Ci_n1 D Cx_n2 Cx_n1 |
| C_L | bottom-plate channel: spp/spn, outp/outn, lxp/lxn, inputs, references, VCMO, VCMI |
| L1 | mixed row: sin, srp, srn under Cs, the output ties tout under Ci_p1, XP1 and XPr under Cx |
| G_L | gate tracks of L1 and every net of the logic |
| LG | mixed row: DFB latch, reference gates and rst buffers on VDDD (their own nwell) |

- Cs and Ci are equal 25.77 um units in one row, Ci_p1 Cs_p Ci_p2 left of the axis and the
  mirror image right of it, with one dummy unit (both plates on VSS) at each end. Each real unit
  has a unit 2 um away on both sides, so every edge sees the same neighbour. Cs sits at the
  centroid of its two Ci units, so Cs/Ci has no first-order sensitivity to a linear gradient in x
  or y, on either side; the script prints these sensitivities (all 0.000 um) and the distance
  between the sides' centroids (86.9 um), which a gradient turns into equal relative changes of
  Cs and Ci on one side.
- Top plates (TopMetal1) tab up into C_U, bottom plates (Metal5) tab down into C_L. No track or
  device lies under or over a unit. Ci's top plates tab out towards Cs, so each summing-node
  track is 34 um long; vinn and vinp share one track height, mirrored.
- The clock phases run in G_U and G_L and the edge lines. In C_U they are absent: the summing
  nodes' neighbours there are tpp, VDDA and VSS.
- Cx is two units a side at the array's ends, beyond the dummies. The generator draws a cap_cmim
  up to 30 um a side, so the schematic's 31.6 um square became two 19.35 x 25.77 um units in
  parallel (1.503 pF at tt, as before), and the sampling-phase load's devices moved from the
  subcircuit scnet_p1load into scnet, so that its plates lxp and lxn are nets of scnet that a
  bench can probe by name on both the schematic and the extraction.
- The labels tpp, tpn, spp, spn, lxp and lxn name the plates in the top cell; vinp and vinn are
  labelled on their tracks, every other port on its edge line.

Figures printed by the script (build/layout/scnet.log): 348.46 x 81.72 um, 28476 um2; 62
generated devices (162 fingers, merged into 62 devices for simulation). layout/kit_rules.py on
the block's GDS (commit 806efa8): the largest N+ area to substrate tie distance 4.85 um (LU.b, at
most 20); the narrowest space beside a wide line over a run above 1 um 0.270 um on Metal1 (at
least 0.22) and 1.400 um on Metal2-5 (at least 0.24), 2.000 um beside lines whose width and run
pass 10 um (at least 0.6). The extraction holds 1357 fF of wiring capacitance.

## Switch bench

benches/ron.sp runs scnet through its ports, as signoff requires of a bench of scnet's own
configuration. Every port is held by a source, and the phases, rst and DFB are driven as the
clock generator and the quantiser drive them. In each 60 ns window the levels are set and, 35 ns
later, one port steps by 5 mV. The switches are closed as the circuit closes them, so a
capacitor always has both plates driven. With one switch closed and the other plate floating the
node sees only parasitics, which gives a meaningless time constant.

For each switch we take the port whose source current is the switch's own current:

- R is the integral over the 24 ns after the step of the voltage across the switch (a port
  against a plate probed by name) divided by the integral of that current, both less their
  value just before the step. The ratio of integrals holds for any waveform of a linear
  resistor and does not depend on the time step.
- C is the charge that the step moved through the switch, divided by 5 mV. For in and the
  reference switches it is Cs with the bottom plate's parasitic; for cm, sum and the Cx plate's
  switch it is the series capacitor's charge.
- The ties tout and tin carry a steady current after the step, because both of their ends are
  held. Their C comes from a window in which the node steps with every switch on it open: Ci with
  the output's or the summing node's parasitic.
- The p1 loop (in with cm) and the p2 loop (a reference switch with sum) have two switches in
  series: the bench prints their sum as tau_p1_loop_ns and tau_p2_loop_ns, not judged.

The node voltages are those of the settled ends, as before: the inputs 0.45-0.75 V, VCMI and the
summing nodes 0.70-0.80 V, VREFP 0.66-0.95 V, VREFN 0.25-0.54 V (both reference sets, +-50 mV)
with DFB = 1 and 0, so that each side uses both reference switches, and the outputs 0.50-0.70
V. A transient with steps was chosen over a DC sweep because the resistance alone is not the
row: the extraction's capacitance counts only through the charge that moves.

In p2 the summing node itself steps: the charges at the reference, at the output and at the node
give Cs, Ci and the summing node's parasitic Cp (vinn or vinp with the top plate, against
everything but Cs and Ci), and beta = Ci / (Ci + Cs + Cp) without the OTA's input.

## Results

`signoff run signoff/scnet.toml` (SIGNOFF PASS), extracted, worst side, ns:

| switch | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| in (TG, INP to spp) | 0.49 | 1.52 | 1.00 | 0.21 |
| cm (tpp to VCMI) | 0.80 | 1.41 | 1.10 | 0.51 |
| sum (tpp to summing node) | 0.61 | 0.93 | 0.82 | 0.41 |
| rp (VREFP) | 0.70 | 1.40 | 0.96 | 0.41 |
| rn (VREFN) | 0.33 | 1.32 | 1.02 | 0.20 |
| tout (output to VCMO) | 0.44 | 1.48 | 1.03 | 0.20 |
| tin (summing node to VCMI) | 0.91 | 1.57 | 1.23 | 0.57 |
| tau_max (row switch_tau, at most 2) | 0.91 | 1.57 | 1.23 | 0.57 |
| Cx plate (XP1, not in the row) | 2.02 | 3.52 | 2.75 | 1.27 |
| p1 loop (in + cm) | 1.30 | 2.93 | 2.10 | 0.72 |
| p2 loop (reference + sum) | 1.31 | 2.34 | 1.84 | 0.82 |

The same bench on the schematic (`signoff sim signoff/scnet.toml ron --schematic`) reads
tau_max 1.550 ns at ss_cold and 0.892 ns at tt; the former DC-sweep bench read 1.618 ns at
ss_cold on the schematic with its estimated capacitances.

Capacitors from the p2 windows, extracted (p / n side):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs (pF) | 0.9994 / 0.9992 | 1.0995 / 1.0994 | 1.0998 / 1.0998 | 0.8997 / 0.8995 |
| Ci (pF) | 2.0047 / 2.0047 | 2.2036 / 2.2036 | 2.2044 / 2.2044 | 1.8059 / 1.8059 |
| Cs/Ci | 0.4985 / 0.4984 | 0.4990 / 0.4989 | 0.4989 / 0.4989 | 0.4982 / 0.4981 |
| Cp, summing node (fF) | 59.8 / 59.4 | 60.4 / 60.0 | 60.7 / 60.4 | 59.2 / 58.8 |
| beta without the OTA | 0.6543 / 0.6544 | 0.6552 / 0.6553 | 0.6551 / 0.6552 | 0.6532 / 0.6533 |

Cs/Ci reads 0.4985 on the schematic too: the two capacitors sit at opposite bias in the bench
(Cs's top plate 0.15 V below its bottom plate, Ci's 0.15 V above), and the kit's MIM model
changes with voltage. The layout adds 24 fF to the summing node's parasitic (36 fF on the
schematic, switch junctions alone).

The Cx plate's switch XP1 (6 um, sized on the pm bench for the sampling phase's margin) reaches
3.5 ns at ss_cold at VCMI 0.70 V. It is printed beside the row and not judged by it: the plate
floats in p2, so its residue in p1 does not reach the integrated charge, and 3.5 ns is 1/36 of
the sampling phase. Its resistance is part of the sampling-phase loop that the pm_p1 row judges.
