pm: loop gain of the differential loop in the integrator's feedback, both phases (rows pm, pm_p1; R8, R9, R11)
* Three cores (OTA + CMFB + vbcm replica, through their ports only, so that the deck runs the drawn
* core's extraction as it runs the schematic), each on its own bias (IBIAS from a transistor
* source): one bias a core as in the integrator, since each core's replica takes its bias's whole
* ibcm. Each CMFB is held with c1 high (Cr off the outputs, the lighter load), its vcmfb pin
* joined to vcmg as in the integrator (Cc on the outputs and on the CM devices' gates), and the DC
* model of the refresh (tb_cmdc, bench) sets that node's DC from the outputs and the core's vbcm:
*  A (p2, integrate): Ci = 2 pF from each output to the opposite input node, Cs = 1 pF from that
*    node to AC ground (its plate at a reference), Cp = 0.33 pF input parasitic (switches, wiring,
*    pair): beta = 2/3.33 = 0.6; {cload} on each output.
*  B (p1, sampling) and D (p1, real load): the sampling phase as the integrator has it, c1 high
*    (clkgen: c1 follows phase 1, so Cr is away being refreshed and only Cc senses the outputs);
*    B with {cload} a side, D without (the row pm_p1). The feedback network and the load are the
*    blocks' own instances in their p1 state (tb_p1), not estimates:
*    scnet (p1, p1d high; p2, p2d, rst low), its extraction: Ci = 2 x cap_cmim from each output
*      to the opposite summing node with its bottom plate and wiring on the output; the
*      sampling-phase load (Cx, 1.5 pF through its PMOS to VCMI); the open reset ties' drains on
*      the outputs and on the summing nodes, the open charge-transfer switches' drains on the
*      summing nodes, the summing nodes' wiring. Cs is off the summing node in p1 (its top plate
*      at VCMI).
*    cmfb (c1 high): Cc = 0.118 pF from each output to vcmfb, its bottom-plate estimate (Cw_bpp,
*      12 fF), the open c2 TGs' drains on the outputs.
*    ota: its own output drains and output wiring (Cw_outp, 5 fF).
*    Cw_op/Cw_on (tb_p1): the output wiring between core, scnet and the pins, 15 fF a side, the
*      estimate of ip/integrator.spice (Cw_outp/Cw_outn there).
*    tb_next (bench): the next stage, which samples in p2: in p1 its TG is open, its near plate
*      reset to 0.6 V, so only the TG's drains hang on the output.
*    The input pair's gates load the summing nodes through the series test sources.
*    At DC the summing nodes are held by tb_dctie (1 Gohm, as in tb_loop).
*    Without the sampling-phase load (a probe deck at tt, 85 C): 0.40 pF a side in all, Ci in
*    series with the summing node included, and a feedback factor of 0.99 before the pair's gates
*    (~20 fF of switch drains and wiring on the summing node): 13-34 deg of margin there.
* DC: each input node is tied through 1 Gohm (bench) to 0.75 V -+ vod/2: differential DC
* feedback only, the input CM held at 0.75 V (as the switches hold it); open at AC above ~1 kHz.
* Loop broken at the OTA inputs (gates: ~30 fF against the network's ~3 pF) by a series source:
* T = -(v(fp) - v(fn)) / (v(inp) - v(inn)). PM = 180 + phase(T) where |T| = 1.
* Printed: pm_deg (worst of A and B), pm_p2_deg, pm_p1_deg, ugf_p1_mhz, ugf_p2_mhz,
* pm_p1_real_deg and ugf_p1_real_mhz (D), vcm_out (output CM at the operating point, V).
* Written: pm_loop.dat, |T| (dB) and phase (deg) of A, B and D against frequency.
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
.subckt tb_loop op on fp fn vref vss
Bdn   xdn vss V = 0.75 + (v(op) - v(on))/2
Rdn   xdn fn 1G
Bdp   xdp vss V = 0.75 - (v(op) - v(on))/2
Rdp   xdp fp 1G
Cip   op fn 2p
Cin   on fp 2p
Cpp   fp vss 0.33p
Cpn   fn vss 0.33p
.ends tb_loop
* tb_dctie: the DC part of tb_loop alone (differential DC feedback through 1 Gohm, input CM at
* 0.75 V), for cases B and D, whose Ci and input parasitics are scnet's own.
.subckt tb_dctie op on fp fn vss
Bdn   xdn vss V = 0.75 + (v(op) - v(on))/2
Rdn   xdn fn 1G
Bdp   xdp vss V = 0.75 - (v(op) - v(on))/2
Rdp   xdp fp 1G
.ends tb_dctie
* tb_p1: around one core, the integrator's sampling-phase network and load (above);
* scnet's summing nodes vinp/vinn are fp/fn (network side of the test sources), INP/INN at 0.6 V
.subckt tb_p1 outp outn fp fn p1 p1b p1d p1db p2 p2b p2d p2db rst vdda vddd vss
Xt    outp outn fp fn vss tb_dctie
Xs    vin vin fp fn outp outn vcmi vcmo vrefp vrefn vss p1 p1b p1d p1db p2 p2b p2d p2db rst
+     vdda vddd vss scnet
Xr    vcmi vcmo vrefp vrefn vss tb_refs
Vin   vin vss 0.6
Cw_op outp vss 15f
Cw_on outn vss 15f
Xnp   outp p2 p2b p1 p1b vdda vss tb_next
Xnn   outn p2 p2b p1 p1b vdda vss tb_next
.ends tb_p1
* ---- A: p2 ----
XibA  ibiasa vsib tb_ibias
XbA   ibiasa pd vbna vbcna vbcpa ibcma vdda 0 bias
XA    inpa inna outpa outna vcmo ibcma vbna vbcna vbcpa pd c1 c1b c2 c2b rst vcmfba vcmfba vdda 0
+     core
XdA   outpa outna vcmfba vcmo ibcma tb_cmdc
XlA   outpa outna fpa fna vcmo 0 tb_loop
Csp   fpa 0 1p
Csn   fna 0 1p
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
.control
set num_threads=1
op
let vcm_out = (v(outpa) + v(outna))/2
print vcm_out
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
