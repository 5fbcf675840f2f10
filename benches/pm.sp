pm: loop gain of the differential loop in the integrator's feedback, both phases (rows pm, pm_p1; R8, R9, R11)
* Three cores (OTA + CMFB + vbcm replica, through their ports only, so that the deck runs the drawn
* core's extraction as it runs the schematic), each on its own bias (IBIAS from a transistor
* source): one bias a core as in the integrator, since each core's replica takes its bias's whole
* ibcm. Each CMFB is held with c1 high (Cr off the outputs, the lighter load), its vcmfb pin
* joined to vcmg as in the integrator (Cc on the outputs and on the CM devices' gates), and the DC
* model of the refresh (tb_cmdc, bench) sets that node's DC from the outputs and the core's vbcm.
* The feedback networks are scnet's own instances, held in one phase by static levels:
*  A (p2, integrate; tb_p2): p2, p2d high; p1, p1d, rst low. Ci = 2 x cap_cmim from each output to
*    the opposite summing node, Cs's top plate on the summing node through the closed p2 switch,
*    its plate on a reference through the closed p2d switch (the DFB latch holds), the open
*    sampling, reset and sampling-phase-load switches' drains, Ci's bottom plate on the output,
*    the floating sampling-phase-load plate in series with its 1.5 pF; {cload} on each output
*    stands for the next stage, which samples in p2.
*  B (p1, sampling) with {cload} a side and D (p1) at the real load (the row pm_p1; tb_p1):
*    p1, p1d high; p2, p2d, rst low. Ci to the opposite summing node with its bottom plate on the
*    output, the sampling-phase load (1.5 pF through its PMOS to VCMI), the open switches' drains;
*    Cs is off the summing node (its top plate at VCMI). tb_next: the next stage, whose TG is
*    open in p1 with its near plate reset, so only the TG's drains hang on the output.
*    Without the sampling-phase load (a probe deck at tt, 85 C): 0.40 pF a side in all, a
*    feedback factor of 0.99, and 13-34 deg of margin.
*  Each network adds Cw_op/Cw_on, the top's output wiring between core, scnet and the pins
*  (23-26 fF a side on the macro's extraction, build/layout/integrator_wired.spice: 26 fF). The input pair's gates load the summing nodes
*  through the series test sources.
* DC: each summing node is tied through 10 Mohm (tb_dctie) to 0.75 V -+ vod/2: differential DC
* feedback only, the input CM held at VCMI as the reset ties leave it; open at AC above ~5 kHz.
* Through 1 Gohm the switches' leakage moved the summing nodes by -50 to +100 mV at ff_hot.
* In p2 the DFB latch holds, so the deck sets its state (DFB = 0, below); the two states are
* mirror images. A latch left between them would draw VDDD current: the deck stops
* when case A's scnet draws more than 1 uA from VDDD (i_vddd_p2_ua).
* Loop broken at the OTA inputs (gates: ~30 fF against the network's ~3 pF) by a series source:
* T = -(v(fp) - v(fn)) / (v(inp) - v(inn)). PM = 180 + phase(T) where |T| = 1.
* Printed: pm_deg (worst of A and B), pm_p2_deg, pm_p1_deg, ugf_p1_mhz, ugf_p2_mhz,
* pm_p1_real_deg and ugf_p1_real_mhz (D), vcm_out (output CM of case A at the operating point, V),
* i_vddd_p2_ua. Written: pm_loop.dat, |T| (dB) and phase (deg) of A, B and D against frequency.
.param cload=2p
.include cmdc.inc
.include front.inc
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Vsib  vsib 0 {vdd}
Xpd   pd 0 tb_pd
Vcmo  vcmo 0 0.6
Vc1   c1 0 {vdd}
Vc1b  c1b 0 0
Vc2   c2 0 0
Vc2b  c2b 0 {vdd}
Vrst  rst 0 0
* tb_dctie: differential DC feedback onto the summing nodes, their CM at VCMI
.subckt tb_dctie op on fp fn vss
Bdn   xdn vss V = 0.75 + (v(op) - v(on))/2
Rdn   xdn fn 10Meg
Bdp   xdp vss V = 0.75 - (v(op) - v(on))/2
Rdp   xdp fp 10Meg
.ends tb_dctie
* tb_p2: around one core, scnet as the integrator's feedback network in the phase its levels set
* (above); summing nodes vinp/vinn are fp/fn (network side of the test sources), INP/INN at 0.6 V
.subckt tb_p2 outp outn fp fn p1 p1b p1d p1db p2 p2b p2d p2db rst dfb vdda vddd vss
Xt    outp outn fp fn vss tb_dctie
Xs    vin vin fp fn outp outn vcmi vcmo vrefp vrefn dfb p1 p1b p1d p1db p2 p2b p2d p2db rst
+     vdda vddd vss scnet
Xr    vcmi vcmo vrefp vrefn vss tb_refs
Vin   vin vss 0.6
Cw_op outp vss 26f
Cw_on outn vss 26f
.ends tb_p2
* tb_p1: the same network in the sampling phase, with the next stage's open switches on the outputs
.subckt tb_p1 outp outn fp fn p1 p1b p1d p1db p2 p2b p2d p2db rst vdda vddd vss
Xn    outp outn fp fn p1 p1b p1d p1db p2 p2b p2d p2db rst vss vdda vddd vss tb_p2
Xnp   outp p2 p2b p1 p1b vdda vss tb_next
Xnn   outn p2 p2b p1 p1b vdda vss tb_next
.ends tb_p1
* ---- A: p2, the integrator's own feedback ----
XibA  ibiasa vsib tb_ibias
XbA   ibiasa pd vbna vbcna vbcpa ibcma vdda 0 bias
XA    inpa inna outpa outna vcmo ibcma vbna vbcna vbcpa pd c1 c1b c2 c2b rst vcmfba vcmfba vdda 0
+     core
XdA   outpa outna vcmfba vcmo ibcma tb_cmdc
XpA   outpa outna fpa fna p1i p1bi p1di p1dbi p2i p2bi p2di p2dbi rst dfb vdda vdddi 0 tb_p2
ClpA  outpa 0 {cload}
ClnA  outna 0 {cload}
VtpA  inpa fpa dc 0 ac 0.5
VtnA  inna fna dc 0 ac 0.5 180
* ---- B: p1 with {cload} ----
XibB  ibiasb vsib tb_ibias
XbB   ibiasb pd vbnb vbcnb vbcpb ibcmb vdda 0 bias
XB    inpb innb outpb outnb vcmo ibcmb vbnb vbcnb vbcpb pd c1 c1b c2 c2b rst vcmfbb vcmfbb vdda 0
+     core
XdB   outpb outnb vcmfbb vcmo ibcmb tb_cmdc
XpB   outpb outnb fpb fnb p1 p1b p1d p1db p2 p2b p2d p2db rst vdda vddd 0 tb_p1
ClpB  outpb 0 {cload}
ClnB  outnb 0 {cload}
VtpB  inpb fpb dc 0 ac 0.5
VtnB  innb fnb dc 0 ac 0.5 180
* ---- D: p1, the real load ----
XibD  ibiasd vsib tb_ibias
XbD   ibiasd pd vbnd vbcnd vbcpd ibcmd vdda 0 bias
XD    inpd innd outpd outnd vcmo ibcmd vbnd vbcnd vbcpd pd c1 c1b c2 c2b rst vcmfbd vcmfbd vdda 0
+     core
XdD   outpd outnd vcmfbd vcmo ibcmd tb_cmdc
XpD   outpd outnd fpd fnd p1 p1b p1d p1db p2 p2b p2d p2db rst vdda vddd 0 tb_p1
VtpD  inpd fpd dc 0 ac 0.5
VtnD  innd fnd dc 0 ac 0.5 180
* the sampling phase's static levels (VDDD): p1, p1d high; p2, p2d low
Vp1   p1   0 {vddd}
Vp1b  p1b  0 0
Vp1d  p1d  0 {vddd}
Vp1db p1db 0 0
Vp2   p2   0 0
Vp2b  p2b  0 {vddd}
Vp2d  p2d  0 0
Vp2db p2db 0 {vddd}
* the integrate phase's static levels (VDDD) for case A: p2, p2d high; p1, p1d low; DFB low
Vp1i   p1i   0 0
Vp1bi  p1bi  0 {vddd}
Vp1di  p1di  0 0
Vp1dbi p1dbi 0 {vddd}
Vp2i   p2i   0 {vddd}
Vp2bi  p2bi  0 0
Vp2di  p2di  0 {vddd}
Vp2dbi p2dbi 0 0
Vdfb   dfb   0 0
* case A's scnet on its own VDDD, for the latch's current
Vdddi  vdddi 0 {vddd}
* The latch holds in p2, so its DC state is a free choice. Gmin stepping left it between its
* states at ss, 85 C (17 uA from VDDD); there the deck solves the operating point again by
* source stepping, from the state that DFB = 0 gives.
.nodeset v(xpa.xs.lm)=1 v(xpa.xs.q)=0 v(xpa.xs.lf)=1 v(xpa.xs.qb)=1
.control
set num_threads=1
op
let i_vddd_p2_ua = -i(vdddi)*1e6
if i_vddd_p2_ua > 1
  option gminsteps=0
  op
  let i_vddd_p2_ua = -i(vdddi)*1e6
end
let vcm_out = (v(outpa) + v(outna))/2
print vcm_out
print i_vddd_p2_ua
if i_vddd_p2_ua > 1
  echo "pm: case A's DFB latch is between states at the operating point"
  quit 1
end
ac dec 40 1k 20G
let ta = -(v(fpa) - v(fna))/(v(inpa) - v(inna))
let tb = -(v(fpb) - v(fnb))/(v(inpb) - v(innb))
let td = -(v(fpd) - v(fnd))/(v(inpd) - v(innd))
let tadb = db(ta)
let tbdb = db(tb)
let tddb = db(td)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
let tdph = 180/pi*cph(td)
meas ac fua when tadb=0
meas ac fub when tbdb=0
meas ac fud when tddb=0
meas ac pha find taph when tadb=0
meas ac phb find tbph when tbdb=0
meas ac phd find tdph when tddb=0
let pm_p2_deg = 180 + pha
let pm_p1_deg = 180 + phb
let pm_p1_real_deg = 180 + phd
let pm_deg = pm_p2_deg
if pm_p1_deg < pm_deg
  let pm_deg = pm_p1_deg
end
let ugf_p2_mhz = fua/1e6
let ugf_p1_mhz = fub/1e6
let ugf_p1_real_mhz = fud/1e6
print pm_deg pm_p2_deg pm_p1_deg ugf_p2_mhz ugf_p1_mhz
print pm_p1_real_deg ugf_p1_real_mhz
* the three loop gains for the datasheet (doc/plots.py): |T| in dB and its phase in degrees
set wr_singlescale
set wr_vecnames
wrdata pm_loop.dat tadb taph tbdb tbph tddb tdph
.endc
.end
