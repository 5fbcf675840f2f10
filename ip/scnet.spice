* scnet: switches and capacitors of the fully differential SC integrator (IHP SG13G2, sg13_lv, cap_cmim)
*
* Bottom-plate sampling, one side (INP's; INN's mirrors it onto vinp with VREFN when DFB = 1):
*   p1  : top plate tpp to VCMI (PMOS, opens first: charge it injects is signal-independent)
*   p1d : plate spp to INP (TG, L = 0.3 um; opens later, its charge cannot reach the isolated top)
*   p2  : top plate tpp to vinn, the OTA's virtual ground (PMOS)
*   p2d : plate spp to VREFP if the latched DFB is 1, else VREFN (PMOS to VREFP, NMOS to VREFN)
*   Ci_p from vinn to outp, Ci_n from vinp to outn: outp - outn steps by Cs/Ci (Vin - Vdac),
*   Vin = INP - INN, Vdac = VREFP - VREFN = +0.6 V for DFB = 1, -0.6 V for DFB = 0.
* DFB is latched here (transparent while p1 is high, held through p2 and p2d): a quantiser changes
* DFB just after the CLK edge that ends p2, while p2/p2d are still high.
* Reset (rst = 1, PD too): outp/outn tie to VCMO and vinp/vinn to VCMI, so Ci holds zero, and the
* Cs top plates tie to VCMI. The clock generator holds the p phases low then.
* Switch sizes: at ss_cold (ss, 1.08 V, -20 C), at the voltage each node sees, time constant
* <= 2 ns with its capacitor (benches/ron.sp prints each, stepped through scnet's ports on its
* extraction). Measured on the transistors alone by a DC sweep, ohm x um of width:
*   NMOS L=0.3 : 5.9k @0.45 V, 19k @0.55, 59k @0.6, 316k @0.65   (L=0.13: dead above 0.5 V)
*   PMOS L=0.3 : 99k @0.55, 43k @0.6, 25k @0.65, 12.5k @0.75
*   PMOS L=0.13: 13.2k @0.70, 8.6k @0.75, 4.85k @0.85, 4.0k @0.9;  NMOS L=0.13: 3.1k @0.3, 4.6k @0.35
* Phases come from clkgen at VDDD level with their complements; the DFB latch, the gates that
* combine it with p2d, and the rst buffers run on VDDD. Switch PMOS bodies sit on VDDA.
* p2 itself drives nothing here (the OTA-side switches are PMOS, driven by p2b); the port stays
* for the common phase bus.
.subckt scnet inp inn vinp vinn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db
+ rst vdda vddd vss

* ---- capacitors: Cs = 1 pF, Ci = 2 pF a side (cap_cmim PLUS = top, MINUS = bottom plate) ----
* 25.77 um square = 1.000 pF at tt (1.5 fF/um2 + 40 aF/um). Ci is two Cs units in parallel, so
* Cs/Ci = 0.5 holds whatever the area/perimeter split; separate instances for mismatch.
* Top plates on the summing-node side, bottom plates (Metal5, the larger parasitic) on the driven
* node; the extraction of layout/scnet.tcl carries the plates' and wires' parasitics.
XCs_p   tpp  spp  cap_cmim w=25.77u l=25.77u
XCs_n   tpn  spn  cap_cmim w=25.77u l=25.77u
XCi_p1  vinn outp cap_cmim w=25.77u l=25.77u
XCi_p2  vinn outp cap_cmim w=25.77u l=25.77u
XCi_n1  vinp outn cap_cmim w=25.77u l=25.77u
XCi_n2  vinp outn cap_cmim w=25.77u l=25.77u

* ---- sampling (p1, p1d) ----
Xsin_p  inp  spp  p1d p1db vdda vss scnet_sw_in
Xsin_n  inn  spn  p1d p1db vdda vss scnet_sw_in
Xscm_p  vcmi tpp  p1  p1b  vdda vss scnet_sw_ota
Xscm_n  vcmi tpn  p1  p1b  vdda vss scnet_sw_ota
* Top plates tied to VCMI in rst, when no p phase runs: left floating they leak to ~1 V, and the
* first p1 pulls them down while the summing nodes already float, through the top-plate track
* beside the summing-node track. Same device as the Cx plate's tie.
XPt_p   tpp rstbi vcmi vdda sg13_lv_pmos w=0.5u l=0.13u
XPt_n   tpn rstbi vcmi vdda sg13_lv_pmos w=0.5u l=0.13u
* ---- charge transfer (p2, p2d) ----
Xssm_p  vinn tpp  p2  p2b  vdda vss scnet_sw_ota
Xssm_n  vinp tpn  p2  p2b  vdda vss scnet_sw_ota
* (a single-device cell leaves its other gate port unconnected inside: tied here to its off rail)
Xsrp_p  vrefp spp vss   grp_p vdda vss scnet_sw_rp
Xsrn_p  vrefn spp grn_p vddd  vdda vss scnet_sw_rn
Xsrp_n  vrefp spn vss   grp_n vdda vss scnet_sw_rp
Xsrn_n  vrefn spn grn_n vddd  vdda vss scnet_sw_rn
* ---- sampling-phase load (p1, and rst) ----
* Cx = 1.5 pF from each output to a plate (lxp, lxn) that a PMOS ties to VCMI in p1 and in rst.
* The generator draws a cap_cmim up to 30 um a side, so Cx is two 19.35 x 25.77 um units in
* parallel (1.503 pF at tt, as the 31.6 um square it replaces).
XCx_p1  outp lxp cap_cmim w=19.35u l=25.77u
XCx_p2  outp lxp cap_cmim w=19.35u l=25.77u
XP1_p   lxp p1b   vcmi vdda sg13_lv_pmos w=6u l=0.13u ng=2
XPr_p   lxp rstbi vcmi vdda sg13_lv_pmos w=0.5u l=0.13u
XCx_n1  outn lxn cap_cmim w=19.35u l=25.77u
XCx_n2  outn lxn cap_cmim w=19.35u l=25.77u
XP1_n   lxn p1b   vcmi vdda sg13_lv_pmos w=6u l=0.13u ng=2
XPr_n   lxn rstbi vcmi vdda sg13_lv_pmos w=0.5u l=0.13u
* ---- reset ties ----
Xtout_p vcmo outp rsti rstbi vdda vss scnet_sw_tout
Xtout_n vcmo outn rsti rstbi vdda vss scnet_sw_tout
Xtin_p  vcmi vinp rsti rstbi vdda vss scnet_sw_tin
Xtin_n  vcmi vinn rsti rstbi vdda vss scnet_sw_tin

* ---- DFB latch, transparent while p1 is high (VDDD) ----
* also transparent in reset (p phases low then, DFB unused): the latch has one state at power-up
* and in PD, so no operating point has to pick a side of its keeper
Xlg   p1b  rstbi lg   vddd vss scnet_nand2
Xlgb  lg   lgb        vddd vss scnet_inv wn=0.3u wp=0.5u
Xld0  dfb  db0  vddd vss scnet_inv wn=0.3u wp=0.5u
* input TG closed while lg, keeper TG closed otherwise: no fight, minimum devices
XlN1  db0  lg   lm   vss  sg13_lv_nmos w=0.3u l=0.13u
XlP1  db0  lgb  lm   vddd sg13_lv_pmos w=0.5u l=0.13u
Xlq   lm   q    vddd vss scnet_inv wn=0.3u wp=0.5u
Xlf   q    lf   vddd vss scnet_inv wn=0.3u wp=0.5u
XlN2  lf   lgb  lm   vss  sg13_lv_nmos w=0.3u l=0.13u
XlP2  lf   lg   lm   vddd sg13_lv_pmos w=0.5u l=0.13u
Xlqb  q    qb   vddd vss scnet_inv wn=0.3u wp=0.5u
* ---- reference selection: plate to VREFP when p2d and q (p side) or p2d and qb (n side) ----
* NAND drives a 6 um PMOS (~15 fF): sub-ns edges are plenty, the plate settles for ~110 ns
Xgrp_p  p2d  q    grp_p   vddd vss scnet_nand2
Xgrn_p  p2db q    grn_p   vddd vss scnet_nor2
Xgrp_n  p2d  qb   grp_n   vddd vss scnet_nand2
Xgrn_n  p2db qb   grn_n   vddd vss scnet_nor2
* ---- rst buffers: the ties load rst with ~300 fF; keep the pin a small gate ----
Xrb1  rst   rstbi vddd vss scnet_inv wn=1u wp=2u
Xrb2  rstbi rsti  vddd vss scnet_inv wn=1u wp=2u
.ends scnet

* Sampling-phase load (Cx, XP1, XPr above). In p1 the outputs drive only Ci's bottom plate, Cc and
* wiring (0.40 pF a side) at feedback factor 0.99, and the loop's unity-gain frequency (~170-250
* MHz) reached the NCA gate poles (~250 MHz): 13-34 deg of margin (pm bench, case D, without this
* load). Cx = 1.5 pF from the output to a plate that a PMOS ties to VCMI in p1 (and in rst, so the
* plate is precharged before the first p1) brings the p1 loop to ~100-130 MHz, and the switch's
* ~0.5-1.4 kohm in series puts a zero near 1/(2 pi Ron Cx) (~75-200 MHz) that adds phase there.
* Measured on the pm bench (pm_p1, both temperatures): 1 pF with 6 um gave 51.0-59.9 deg, with 4
* um 51.2-51.9, with 3 um 43.3-49.2 (Ron too high at ss_cold); 1.5 pF with 6 um 64.1-69.5 deg,
* the margin kept for the drawn core's gate capacitance. In p2 the plate floats and follows the
* output, so the integrate phase sees only the plate's parasitic in series with Cx.
* The plate sits at VCMI 0.75 V -+ the output's step (0.45-1.05 V for +-0.3 V a side): inside
* the rails, and a PMOS with its source at 0.75 V has gate drive at every corner (8.6 kohm x um
* at ss_cold, L = 0.13 um: 6 um gives 1.4 kohm). Each p1 the output supplies Cx times its last
* step (0.45 pC at most), settled within the phase; differential steps cancel at VCMI.

* ======== switch cells (ports a b g gb vdda vss: g = 1 closes, gb its complement) ========
* Input sampling, node 0.45-0.75 V (0.6 V +- 0.15 V): mid-rail, so L = 0.3 um (Vth 0.45/0.47 V at
* ss_cold). Worst at ~0.6 V: 16/59k + 20/43k -> 1.35 kohm, x 1.1 pF (Cs + plate) = 1.5 ns.
.subckt scnet_sw_in a b g gb vdda vss
XN a g  b vss  sg13_lv_nmos w=16u l=0.3u ng=8
XP a gb b vdda sg13_lv_pmos w=20u l=0.3u ng=8
.ends scnet_sw_in

* OTA side, node at VCMI / the virtual ground, 0.70-0.80 V: an NMOS has no gate drive there at
* ss_cold (Vgs 0.3 V), so a PMOS alone: 13.2k/10 = 1.3 kohm x 1 pF = 1.3 ns. Its channel charge
* sees the same node voltage on both sides, so it is common mode.
.subckt scnet_sw_ota a b g gb vdda vss
XP a gb b vdda sg13_lv_pmos w=10u l=0.13u ng=4
.ends scnet_sw_ota

* Plate to VREFP: PMOS with its source on the reference, so it conducts hard while the plate
* slews up from the input level. Two reference sets: 0.9/0.3 V (the 0.6 V settling step) and the
* second-order loop's working 0.71/0.49 V (model/loop2.py), so the settled end is 0.66-0.95 V:
* worst at 0.66 V: 2.0 ns measured with 12 um, so 16 um: ~1.5 ns at ss_cold.
.subckt scnet_sw_rp a b g gb vdda vss
XP a gb b vdda sg13_lv_pmos w=16u l=0.13u ng=4
.ends scnet_sw_rp

* Plate to VREFN: NMOS, source on the reference; settled end 0.25-0.54 V (both reference sets).
* L = 0.3 um: at L = 0.13 um an NMOS is dead above 0.5 V at ss_cold. Worst at 0.54 V,
* ~18k/12 = 1.5 kohm x 1.1 pF = 1.7 ns.
.subckt scnet_sw_rn a b g gb vdda vss
XN a g b vss sg13_lv_nmos w=12u l=0.3u ng=4
.ends scnet_sw_rn

* Output tie to VCMO, node 0.5-0.7 V around 0.6 V: mid-rail, L = 0.3 um, with Ci and its
* bottom plate (2.2 pF): 28/59k + 36/43k -> 0.76 kohm at 0.6 V = 1.7 ns.
.subckt scnet_sw_tout a b g gb vdda vss
XN a g  b vss  sg13_lv_nmos w=28u l=0.3u ng=8
XP a gb b vdda sg13_lv_pmos w=36u l=0.3u ng=12
.ends scnet_sw_tout

* Summing-node tie to VCMI, 0.70-0.80 V: PMOS alone, 13.2k/18 = 0.73 kohm x 2 pF (Ci) = 1.5 ns.
.subckt scnet_sw_tin a b g gb vdda vss
XP a gb b vdda sg13_lv_pmos w=18u l=0.13u ng=6
.ends scnet_sw_tin

* ======== VDDD logic ========
.subckt scnet_inv a y vdd vss wn=0.3u wp=0.5u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends scnet_inv

.subckt scnet_nand2 a b y vdd vss
XN1 y  a n1  vss sg13_lv_nmos w=0.6u l=0.13u
XN2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u
XP1 y  a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XP2 y  b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends scnet_nand2

.subckt scnet_nor2 a b y vdd vss
XP1 n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XP2 y  b n1  vdd sg13_lv_pmos w=1.2u l=0.13u
XN1 y  a vss vss sg13_lv_nmos w=0.6u l=0.13u
XN2 y  b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends scnet_nor2
