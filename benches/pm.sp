pm: loop gain of the differential loop in the integrator's feedback, both phases (row pm; R8, R9)
* Three OTAs on one bias (IBIAS from a transistor source), each with its CMFB (cmfb, c1 held high:
* Cr off the outputs, the lighter load) and the DC model of the refresh (tb_cmdc, bench):
*  A (p2, integrate): Ci = 2 pF from each output to the opposite input node, Cs = 1 pF from that
*    node to AC ground (its plate at a reference), Cp = 0.33 pF input parasitic (switches, wiring,
*    pair): beta = 2/3.33 = 0.6; {cload} on each output.
*  B (p1, sampling): Ci and Cp only (Cs is away sampling): beta = 2/2.33 = 0.86; {cload} a side.
*  C (p1, unloaded): as B without cload.
* DC: each input node is tied through 1 Gohm (bench) to 0.75 V -+ vod/2: differential DC
* feedback only, the input CM held at 0.75 V (as the switches hold it); open at AC above ~1 kHz.
* Loop broken at the OTA inputs (gates: ~30 fF against the network's ~3 pF) by a series source:
* T = -(v(fp) - v(fn)) / (v(inp) - v(inn)). PM = 180 + phase(T) where |T| = 1.
* Printed: pm_deg (worst of A and B), pm_p2_deg, pm_p1_deg, pm_p1_unloaded_deg, ugf_p1_mhz,
* ugf_p2_mhz, vcm_out (output CM at the operating point, V).
.param cload=2p
.include cmdc.inc
.include front.inc
Vdda  vdda 0 {vdd}
Vsib  vsib 0 {vdd}
Xib   ibias vsib tb_ibias
Xpd   pd 0 tb_pd
Xbias ibias pd vbn vbcn vbcp ibcm vdda 0 bias
Xrep  ibcm vbcn pd 0 tb_rep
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
* ---- A: p2 ----
XA    inpa inna outpa outna vcmfba vbn vbcn vbcp pd vdda 0 ota
XcA   outpa outna vcmfba vcmo ibcm c1 c1b c2 c2b rst vdda 0 cmfb
XdA   outpa outna vcmfba vcmo ibcm tb_cmdc
XlA   outpa outna fpa fna vcmo 0 tb_loop
Csp   fpa 0 1p
Csn   fna 0 1p
ClpA  outpa 0 {cload}
ClnA  outna 0 {cload}
VtpA  inpa fpa dc 0 ac 0.5
VtnA  inna fna dc 0 ac 0.5 180
* ---- B: p1 ----
XB    inpb innb outpb outnb vcmfbb vbn vbcn vbcp pd vdda 0 ota
XcB   outpb outnb vcmfbb vcmo ibcm c1 c1b c2 c2b rst vdda 0 cmfb
XdB   outpb outnb vcmfbb vcmo ibcm tb_cmdc
XlB   outpb outnb fpb fnb vcmo 0 tb_loop
ClpB  outpb 0 {cload}
ClnB  outnb 0 {cload}
VtpB  inpb fpb dc 0 ac 0.5
VtnB  innb fnb dc 0 ac 0.5 180
* ---- C: p1, unloaded ----
XC    inpc innc outpc outnc vcmfbc vbn vbcn vbcp pd vdda 0 ota
XcC   outpc outnc vcmfbc vcmo ibcm c1 c1b c2 c2b rst vdda 0 cmfb
XdC   outpc outnc vcmfbc vcmo ibcm tb_cmdc
XlC   outpc outnc fpc fnc vcmo 0 tb_loop
VtpC  inpc fpc dc 0 ac 0.5
VtnC  innc fnc dc 0 ac 0.5 180
.control
set num_threads=1
op
let vcm_out = (v(outpa) + v(outna))/2
print vcm_out
ac dec 40 1k 20G
let ta = -(v(fpa) - v(fna))/(v(inpa) - v(inna))
let tb = -(v(fpb) - v(fnb))/(v(inpb) - v(innb))
let tc = -(v(fpc) - v(fnc))/(v(inpc) - v(innc))
let tadb = db(ta)
let tbdb = db(tb)
let tcdb = db(tc)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
let tcph = 180/pi*cph(tc)
meas ac fua when tadb=0
meas ac fub when tbdb=0
meas ac fuc when tcdb=0
meas ac pha find taph when tadb=0
meas ac phb find tbph when tbdb=0
meas ac phc find tcph when tcdb=0
let pm_p2_deg = 180 + pha
let pm_p1_deg = 180 + phb
let pm_p1_unloaded_deg = 180 + phc
let pm_deg = pm_p2_deg
if pm_p1_deg < pm_deg
  let pm_deg = pm_p1_deg
end
let ugf_p2_mhz = fua/1e6
let ugf_p1_mhz = fub/1e6
let ugf_p1_unloaded_mhz = fuc/1e6
print pm_deg pm_p2_deg pm_p1_deg pm_p1_unloaded_deg ugf_p2_mhz ugf_p1_mhz ugf_p1_unloaded_mhz
.endc
.end
