# Bias block layout

The bias block (ip/bias.spice) is drawn by layout/bias.tcl on the kit's device generators, in the
fixed wiring scheme of the core and scnet: rows of devices, a Metal4 channel under each row with
one track a net, Metal3 drops and edge lines, no router. `make layout` writes
build/layout/bias.gds and `make extract` the extraction that every bench holding bias simulates
(build/layout/bias_merged.spice, parallel units merged by layout/merge_fingers.py).
signoff/bias.toml judges the block alone: DRC, LVS, extraction and the rows bias_settle and
bias_current at the four corners, with the core's schematic as the load.

![bias layout](bias_layout.png)

## Floorplan

From the north edge:

| band | contents |
|---|---|
| vdda rail | Metal4, 1 um wide, the block's full width |
| R1 | PMOS mirrors in 2u/1u halves: dummy, PM1 PM0 PM3 PM2, PM2 PM3 PM0 PM1, dummy |
| R2 | PMOS: the PD inverter's XIpdP and the clamps of vpm, vpc and vbcp at the west end, then the vbcp stack XPCR/XPTR |
| R3 | NMOS: XIpdN, the clamps of vbn and vbcn and the IBIAS switch XSW at the west end, then the vbcn stack XNTR/XNCR and the tail copy's cascode XNT2K |
| R4 | NMOS on vbn: dummy, XNM1, XND, XNT2, XNM2, dummy |
| vss rail | Metal4, 1 um wide, the block's full width |

Each row has its channel under it and its tap strip along its top: a p-tap on vss in the NMOS
rows, an n-tap on vdda in the PMOS rows' nwell. The largest distance from an N+ area outside a
well to its tie is 4.90 um (LU.b allows 20 um; layout/kit_rules.py on the block's GDS at commit
806efa8).

Nets that appear in more than one channel join their tracks on Metal3 edge lines at the west edge
(xt2, vpc, vpm, pdb, pd, vbn, vbcn, vbcp, innermost first). vdda and vss run the whole width of
their channels and reach the rails on two edge lines at the east edge. The PD devices sit at the
west end of rows 2 and 3, next to the pins, so pd, pdb and ibias stay short.

## Matching

- The two PMOS mirrors are split into 2u/1u halves and interleaved so that both pairs share one
  centroid at the row's centre: PM0/PM1 (vpm to the vbcn stack) and PM3/PM2 (the 1:1 copy into
  ibcm). The script prints 0.000 um between the centroids of each pair. LVS adds the halves back
  to the schematic's 4u/1u.
- The diode XND and the tail copy XNT2 keep whole 4u/2u fingers, the width of the OTA tail's
  fingers, because a narrower unit ran 6-16 % under its ratio in the schematic's study. Two
  single fingers cannot share a centroid, so they sit side by side in the middle of row 4
  (centroids 5.08 um apart), with XNM1 and XNM2 (2u/4u, also whole) on either side.
- Dummies of the end devices' size close both mirror rows, with gate, source and drain on the
  row's supply. LVS drops them as shorted devices.
- XNT2K sits directly above XNT2, and XNCR/XNTR beside it. The vbcp stack is in the PMOS row under
  the mirrors.
- XNTR (0.2u/0.5u) is narrower than the generator's contact diffusion, which it widens at the
  contacts. The generator then puts the gate contact's Metal1 0.13 um from the contacts' Metal1
  (M1.b needs 0.18 um), so layout/draw.tcl moves the gate contact and its strap out by the
  overhang for any finger under 0.3 um. No device of the core or scnet is that narrow, and their
  GDS are unchanged (a layer-by-layer XOR against the earlier build is empty).

## Ports

The block's bounding box is (0, 0) to (50.40, 45.90) um, 2313 um2. Each signal port is its
channel track (0.3 um wide, on Metal4) carried out to x = 0, where it is labelled. The rails are
labelled over their length.

| pin | layer | edge | x (um) | y (um) |
|---|---|---|---|---|
| ibias | Metal4 | west | 0 | 14.25 |
| pd | Metal4 | west | 0 | 26.10 |
| vbn | Metal4 | west | 0 | 4.50 |
| vbcn | Metal4 | west | 0 | 39.55 |
| vbcp | Metal4 | west | 0 | 29.60 |
| ibcm | Metal4 | west | 0 | 38.85 |
| vdda | Metal4 rail | north | 0 to 50.40 | 44.90 to 45.90 |
| vss | Metal4 rail | south | 0 to 50.40 | 0 to 1.00 |

## Wiring capacitance

signoff's extraction holds 138.8 fF of wiring capacitance (pex in `signoff run signoff/bias.toml`
at 7820895). Summed over every capacitor on a net, the largest are vpm 29.6 fF, vpc 29.6 fF,
vbn 22.0 fF, vbcn 21.3 fF, vbcp 18.1 fF, pdb 15.2 fF and xt2 15.1 fF. The schematic's only
estimate was 3 fF on vpm, which is now deleted because LVS refuses ideal elements.

Most of a line's capacitance is at its devices, not along its tracks. Moving the vbcp stack from
the east end of row 2 to beside the clamps shortened vbcp's track there by about 25 um and took
1.1 fF off vbcp, and t_settle at tt in the integrator's configuration fell from 94.8 to 93.7 ns.
Putting the rails' tracks between the bias lines' tracks gave a further 0.5 ns and was not kept.

## Extracted figures

Both sets of figures below run bias with the core's schematic as the load. The extracted ones are
from `signoff run signoff/bias.toml` at 7820895, and the schematic's from
`signoff sim signoff/bias.toml bias --schematic` at the same commit.

| corner | t_settle_ns, schematic | t_settle_ns, extracted | i_on_ua, schematic | i_on_ua, extracted |
|---|---|---|---|---|
| tt | 79.2 | 86.5 | 37.16 | 37.17 |
| ss_cold | 84.0 | 92.0 | 35.90 | 35.91 |
| ss_hot | 89.8 | 98.8 | 36.61 | 36.62 |
| ff_hot | 74.2 | 80.6 | 37.99 | 38.00 |

The wiring slows the bias lines by 6-9 ns (8-10 %), against the 500 ns bar, and leaves the
current unchanged. vbcp is the last line to settle at every corner, on the schematic and on the
extraction.

In the integrator's configuration (`signoff sim signoff/integrator.toml bias --corner tt`, the
core extracted in both runs):

| run | bias netlist | t_settle_ns | i_on_ua |
|---|---|---|---|
| 2a281fa | schematic with the 3 fF estimate | 87.29 | 37.159 |
| 7820895 | extraction | 93.71 | 37.168 |

## Simulation time

The bias bench was timed under /usr/bin/time with `signoff sim signoff/bias.toml bias --corner C`
at 7820895, one run at a time. Each corner took 3.9-4.0 CPU-s, and ngspice alone took 2.5 CPU-s of
that, model loading included. The four corners take about 16 CPU-s.

| corner | signoff sim (CPU-s) | ngspice alone (CPU-s) |
|---|---|---|
| ss_cold | 3.98 | 2.56 |
| tt | 4.02 | 2.55 |
| ss_hot | 4.01 | 2.55 |
| ff_hot | 3.89 | 2.47 |
