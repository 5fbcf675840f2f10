* clkgen: non-overlapping two-phase clock generator (IHP SG13G2, sg13_lv, VDDD level)
*
* Cross-coupled NOR pair with delay in each branch and the DELAYED phase fed back:
*   a1 = NOR3(a2d, clkb, pd) -> Dno -> a1x -> Dlag -> a1d      (phase 1: CLK high, sampling)
*   a2 = NOR3(a1d, clk,  pd) -> Dno -> a2x -> Dlag -> a2d      (phase 2: CLK low, integrate)
* so a phase can rise only after the other's delayed phase has fallen: p1 rises Dno (+ gates)
* after p2d falls, and p2 after p1d (non-overlap 2-5 ns); p1d/p2d lag p1/p2 by Dlag (1-3 ns).
* Outputs:
*   p1b = NAND(a1x, en1), p1 = INV(p1b); p1db = NAND(a1d, en1), p1d = INV(p1db); same for p2.
*   en1 = NOT rst, taken only while phase 1 is idle (below). The p phases are low (complements
*   high) while rst or pd is high: pd at once (it stops the cores), rst from the end of the
*   phase in progress; a p phase is never cut or started short by rst.
*   c1b = INV(a1x), c1 = INV(c1b); c2 likewise: the CMFB phases run during rst (same timing as
*   p1/p2, non-overlapping) and are low while pd is high (pd forces a1 = a2 = 0).
* Delays are RC, not inverter chains: an inverter drives a p+ poly resistor (rppd, tc1 170 ppm/K)
* into a MIM capacitor, sensed by an inverter at ~VDDD/2, so t ~ 0.69 RC moves only with the
* resistor and capacitor corners (~+-10% each) instead of with transistor drive (2x over
* ss_cold..ff_hot). Power: ~1 uA per 100 fF delay node at 4 MHz.
* Leakage in PD (everything static): NMOS leak least at L = 0.13 um (longer NMOS leak more
* here), so the logic is minimum length and small except the drivers of the loaded lines.
* Loads (scnet, benches/clkgen.sp): p1d/p1db the input TGs (~0.15 pF), p1b/p2b the OTA-side
* PMOS (~40 fF), p2d/p2db the reference-select gates, p1/p1b the DFB latch; ~10 fF wire each.
.subckt clkgen clk pd rst p1 p1b p1d p1db p2 p2b p2d p2db c1 c1b c2 c2b vddd vss

* ---- inputs ----
Xiclk  clk  clkb  vddd vss clkgen_inv wn=0.5u wp=0.8u
Xiclk2 clkb clki  vddd vss clkgen_inv wn=0.5u wp=0.8u

* ---- cross-coupled branches ----
* The RC parts are short because the extracted wiring (20-40 fF on a1x/a1d, 8 fF on each RC
* node) gives the gates a large share of each delay, and with it a 2x spread over the corners.
Xnor1  a2d clkb pd a1 vddd vss clkgen_nor3
Xno1   a1   a1x  vddd vss clkgen_rcdly rl=32u
Xlag1  a1x  a1d  vddd vss clkgen_rcdly rl=13.5u
Xnor2  a1d clki pd a2 vddd vss clkgen_nor3
Xno2   a2   a2x  vddd vss clkgen_rcdly rl=32u
Xlag2  a2x  a2d  vddd vss clkgen_rcdly rl=13.5u

* ---- rst release and assertion without runt phases ----
* en1 follows rstb only while phase-1's core is idle (a1x and a1d both low) and holds it
* otherwise, so a p1 is either whole or absent: the sequencer drops rst just after the CLK edge
* that ends p2 and starts p1, while a2x/a2d are still high; ungated, p2/p2d would pass a runt of
* 3-5 ns there (seen in benches/clkgen.sp). Same for en2 with phase 2.
Xid1   a1x  a1d ina1  vddd vss clkgen_nor2
Xid1b  ina1 ina1b     vddd vss clkgen_inv wn=0.3u wp=0.5u
Xen1   rst  ina1 ina1b en1 vddd vss clkgen_latch
Xid2   a2x  a2d ina2  vddd vss clkgen_nor2
Xid2b  ina2 ina2b     vddd vss clkgen_inv wn=0.3u wp=0.5u
Xen2   rst  ina2 ina2b en2 vddd vss clkgen_latch

* ---- p outputs, gated by en1/en2 ----
* p1db/p1d drive the input TGs (~0.15 pF + 10 fF wire): the larger drivers
* p1b drives 33 um of switch gate against p2b's 20 um, so Xg1b is the larger. At Xg2b's size p1
* switches late, which cuts p1d's lag to 1.12 ns at ff_hot.
Xg1b   a1x  en1  p1b  vddd vss clkgen_nand2 wn=1.2u wp=1.2u
Xg1    p1b  p1        vddd vss clkgen_inv wn=0.5u wp=0.8u
Xg1db  a1d  en1  p1db vddd vss clkgen_nand2 wn=2u wp=2u
Xg1d   p1db p1d       vddd vss clkgen_inv wn=1.5u wp=2.5u
Xg2b   a2x  en2  p2b  vddd vss clkgen_nand2 wn=1u wp=1u
Xg2    p2b  p2        vddd vss clkgen_inv wn=0.5u wp=0.8u
* p2db carries 38 fF of top wiring, so p2d's drivers are sized for a lag under 3 ns at ss_cold.
* Larger ones make p2d fall so early that p1's non-overlap passes 5 ns there.
Xg2db  a2d  en2  p2db vddd vss clkgen_nand2 wn=1.2u wp=1.2u
Xg2d   p2db p2d       vddd vss clkgen_inv wn=0.8u wp=1.2u

* ---- c outputs (CMFB phases: ~8 fF wire + 4 fF gates) ----
Xc1b   a1x  c1b  vddd vss clkgen_inv wn=0.5u wp=0.8u
Xc1    c1b  c1   vddd vss clkgen_inv wn=0.5u wp=0.8u
Xc2b   a2x  c2b  vddd vss clkgen_inv wn=0.5u wp=0.8u
Xc2    c2b  c2   vddd vss clkgen_inv wn=0.5u wp=0.8u
.ends clkgen

* RC delay: driver inverter -> rppd (0.5 um wide, rl long, ~520 ohm/um) -> 100 fF cap_cmim
* (8.1 um square) -> minimum receiver inverter (slow input, small crowbar current) -> two
* inverters that sharpen the edge and restore the input's polarity.
* The driver (~2-3 kohm) adds to R (7-17 kohm): t ~ 0.69 (R + Rdrv) C + three gate delays.
.subckt clkgen_rcdly in out vdd vss rl=30u
Xdrv  in  d   vdd vss clkgen_inv wn=0.5u wp=1u
XR    d   n   vss rppd w=0.5u l={rl}
XC    n   vss cap_cmim w=8.1u l=8.1u
Xrcv  n   nb  vdd vss clkgen_inv wn=0.3u wp=0.5u
Xshp  nb  ns  vdd vss clkgen_inv wn=0.3u wp=0.5u
Xout  ns  out vdd vss clkgen_inv wn=0.5u wp=0.8u
.ends clkgen_rcdly

* Latch: en = NOT d, transparent while g = 1 (gb its complement), held while g = 0.
.subckt clkgen_latch d g gb en vdd vss
XNi d  g  m  vss sg13_lv_nmos w=0.3u l=0.13u
XPi d  gb m  vdd sg13_lv_pmos w=0.5u l=0.13u
Xo  m  en vdd vss clkgen_inv wn=0.3u wp=0.5u
Xk  en k  vdd vss clkgen_inv wn=0.3u wp=0.5u
XNk k  gb m  vss sg13_lv_nmos w=0.3u l=0.13u
XPk k  g  m  vdd sg13_lv_pmos w=0.5u l=0.13u
.ends clkgen_latch

.subckt clkgen_nor2 a b y vdd vss
XP1 n1 b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XP2 y  a n1  vdd sg13_lv_pmos w=0.8u l=0.13u
XN1 y  a vss vss sg13_lv_nmos w=0.3u l=0.13u
XN2 y  b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends clkgen_nor2

* PMOS at L = 0.2 um: at ff_hot it leaks 1.0 nA/um against 4.2 nA/um at 0.13 um, for ~30% less
* drive; the NMOS stays at 0.13 um, where it leaks least (1.9 nA/um).
.subckt clkgen_inv a y vdd vss wn=0.3u wp=0.5u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.2u
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=1u wp=1u
XN1 y  a n1  vss sg13_lv_nmos w={wn} l=0.13u
XN2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
XP1 y  a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XP2 y  b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends clkgen_nand2

* three-input NOR: series PMOS stack 3x wide for a rise comparable to its fall; input a (the
* fed-back delayed phase, the last to fall) sits next to the output
.subckt clkgen_nor3 a b c y vdd vss
XP1 n1 c vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XP2 n2 b n1  vdd sg13_lv_pmos w=1.2u l=0.13u
XP3 y  a n2  vdd sg13_lv_pmos w=1.2u l=0.13u
XN1 y  a vss vss sg13_lv_nmos w=0.4u l=0.13u
XN2 y  b vss vss sg13_lv_nmos w=0.4u l=0.13u
XN3 y  c vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends clkgen_nor3
