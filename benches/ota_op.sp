ota_op: OTA operating point (from a transient) and NCA transfer sweep (review R1)
* Runs the ota schematic, not the core: its figures come from device probes (D_p, D_n, the CM
* devices, the input pair, the NCA devices), whose names the drawn core's extraction does not
* keep (Magic's device names). Hence the ota's own file below (ota is no cell of its own: the
* core is the leaf) and the copy of the core's vbcm replica (tb_rep, cmdc.inc).
* Two copies of the OTA on one bias:
*  X1: in DC differential unity feedback (inp/inn = 0.75 V -+ vod/2 through 1 Meg, bench: the
*      input CM held at 0.75 V as the switches hold it), 2 pF loads,
*      CM held by the DC model of the CMFB refresh (tb_cmdc, bench). Operating point from a 2 us
*      transient: currents are means over its last 500 ns.
*  X2: outputs held at 0.6 V by bench sources, differential input swept (DC): Gm at vid = 0 and the
*      NCA transfer, Ion against Iin, against the Type-II relation of the architecture:
*      Iin = B(2 cn v - v^2) + C(2 cp v - v^2), cp = sqrt(Ion/D), cn = sqrt(Ion'/D),
*      v = cp - sqrt(Iin/A), A/B/C/D = 4/3/1/2 per cell; solved for Ion from the measured Iin and
*      the other half's Ion': v = ((3cn + a) - sqrt((3cn + a)^2 - 8a^2))/2, a = sqrt(Iin/4),
*      Ion = 2 (v + a)^2, while B is in triode (v < cn). Once v reaches cn (the other half nearly
*      off, Iin above ~1.4 I0) B saturates and its term is B cn^2: v = sqrt(5a^2 - 3cn^2) - a.
*      (The triode form alone has no real root there, and read 40 % off.) The range is Iin from
*      0.2 to 1.8 I0 (I0 = Iin at vid = 0).
* Printed: i_dp_ua / i_dn_ua a side (I(D_n) referred to the branch: over 1-k = 0.5, since the CM
* device carries the other half of the branch), id_match_pct (worst), i_cm_ua, i_ota_ua, gm_ms,
* vcm_out, nca_dev_pct (worst of the PMOS and NMOS NCAs), ion_peak_ratio (peak D_p current over
* its quiescent value with the whole tail on one side). nca.dat (run folder): the sweep's Iin, Ion
* and the law's Ion for both NCAs (doc/plot_nca.py).
.include ../ip/ota.spice
.include cmdc.inc
.include front.inc
Vdda  vdda 0 {vdd}
Vota  vota 0 {vdd}
Vsib  vsib 0 {vdd}
Xib   ibias vsib tb_ibias
Xpd   pd 0 tb_pd
Xbias ibias pd vbn vbcn vbcp ibcm vdda 0 bias
Xrep  ibcm vbcn pd 0 tb_rep
Vcmo  vcmo 0 0.6

* ---- X1: closed-loop operating point ----
X1    inp1 inn1 outp1 outn1 vcmfb1 vbn vbcn vbcp pd vota 0 ota
Xcm1  outp1 outn1 vcmfb1 vcmo ibcm tb_cmdc
Bfp   fp 0 V = 0.75 - (v(outp1) - v(outn1))/2
Bfn   fn 0 V = 0.75 + (v(outp1) - v(outn1))/2
Rfp   fp inp1 1Meg
Rfn   fn inn1 1Meg
Cip   inp1 0 1p
Cin   inn1 0 1p
Clp   outp1 0 2p
Cln   outn1 0 2p

* ---- X2: outputs held, differential input swept ----
Vid   vid 0 0
Vic   inc 0 0.75
Eip   inp2 inc vid 0 0.5
Ein   inn2 inc vid 0 -0.5
X2    inp2 inn2 outp2 outn2 vcmfb2 vbn vbcn vbcp pd vdda 0 ota
Vop2  outp2 0 0.6
Von2  outn2 0 0.6
Xcm2  outp2 outn2 vcmfb2 vcmo ibcm tb_cmdc

.control
set num_threads=1
save v(outp1) v(outn1) i(Vota) @n.x1.xpdp.nsg13_lv_pmos[ids] @n.x1.xpdn.nsg13_lv_pmos[ids]
+ @n.x1.xndp.nsg13_lv_nmos[ids] @n.x1.xndn.nsg13_lv_nmos[ids] @n.x1.xncmp.nsg13_lv_nmos[ids]
+ @n.x1.xncmn.nsg13_lv_nmos[ids] @n.x1.xm1.nsg13_lv_nmos[ids] @n.x1.xm2.nsg13_lv_nmos[ids]
+ i(Vop2) i(Von2) @n.x2.xm1.nsg13_lv_nmos[ids] @n.x2.xpdp.nsg13_lv_pmos[ids] @n.x2.xpdn.nsg13_lv_pmos[ids]
+ @n.x2.xpa2n.nsg13_lv_pmos[ids] @n.x2.xndp.nsg13_lv_nmos[ids] @n.x2.xndn.nsg13_lv_nmos[ids]
tran 1n 2u
meas tran idp  avg @n.x1.xpdp.nsg13_lv_pmos[ids] from=1.5u to=2u
meas tran idn_p avg @n.x1.xpdn.nsg13_lv_pmos[ids] from=1.5u to=2u
meas tran inp_ avg @n.x1.xndp.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran inn_ avg @n.x1.xndn.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran icmp avg @n.x1.xncmp.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran icmn avg @n.x1.xncmn.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran i1 avg @n.x1.xm1.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran i2 avg @n.x1.xm2.nsg13_lv_nmos[ids] from=1.5u to=2u
meas tran iota avg i(Vota) from=1.5u to=2u
meas tran vop avg v(outp1) from=1.5u to=2u
meas tran von avg v(outn1) from=1.5u to=2u
let i_dp_ua = idp*1e6
let i_dn_ua = inp_*2e6
let i_dp_n_ua = idn_p*1e6
let i_dn_n_ua = inn_*2e6
let i_cm_ua = icmp*1e6
let i_in_ua = i1*1e6
let mp = abs(i_dp_ua - i_dn_ua)/i_dp_ua*100
let mn = abs(i_dp_n_ua - i_dn_n_ua)/i_dp_n_ua*100
let id_match_pct = mp
if mn > mp
  let id_match_pct = mn
end
let i_ota_ua = -iota*1e6
let vcm_out = (vop + von)/2
print i_dp_ua i_dn_ua i_dp_n_ua i_dn_n_ua id_match_pct i_cm_ua i_in_ua i_ota_ua vcm_out
dc Vid -0.401 0.401 0.002
let iinp = @n.x2.xm1.nsg13_lv_nmos[ids]
let ionp = @n.x2.xpdp.nsg13_lv_pmos[ids]
let ionn = @n.x2.xpdn.nsg13_lv_pmos[ids]
let a = sqrt(abs(iinp)/4)
let cn = sqrt(abs(ionn)/2)
let s = 3*cn + a
let dsc = s*s - 8*a*a
let v1 = (s - sqrt((dsc + abs(dsc))/2))/2
let e2 = 5*a*a - 3*cn*cn
let v2 = sqrt((e2 + abs(e2))/2) - a
let use1 = (dsc ge 0)*(v1 lt cn)
let u = use1*v1 + (1 - use1)*v2
let pred = 2*(u + a)*(u + a)
let devp = abs(ionp - pred)/(pred + 1e-12)*100
* NMOS NCA of outp: fed by the copy of Iinn (device XPA2n), output XNDp, other half XNDn
let iinq = @n.x2.xpa2n.nsg13_lv_pmos[ids]
let ionq = @n.x2.xndp.nsg13_lv_nmos[ids]
let ionr = @n.x2.xndn.nsg13_lv_nmos[ids]
let aq = sqrt(abs(iinq)/4)
let cq = sqrt(abs(ionr)/2)
let sq = 3*cq + aq
let dsq = sq*sq - 8*aq*aq
let v1q = (sq - sqrt((dsq + abs(dsq))/2))/2
let e2q = 5*aq*aq - 3*cq*cq
let v2q = sqrt((e2q + abs(e2q))/2) - aq
let use1q = (dsq ge 0)*(v1q lt cq)
let uq = use1q*v1q + (1 - use1q)*v2q
let predq = 2*(uq + aq)*(uq + aq)
let devn = abs(ionq - predq)/(predq + 1e-12)*100
let iout = i(Vop2) - i(Von2)
meas dc i0 find iinp at=0
meas dc iq0 find iinq at=0
meas dc ionp0 find ionp at=0
meas dc ionpmax max ionp
meas dc iinpmax max iinp
let lo = 0.2*i0
let hi = 1.8*i0
let inr = (iinp ge lo) * (iinp le hi)
let dpmax = vecmax(devp*inr)
let loq = 0.2*iq0
let hiq = 1.8*iq0
let inq = (iinq ge loq) * (iinq le hiq)
let dnmax = vecmax(devn*inq)
let nca_dev_pct = dpmax
if dnmax > dpmax
  let nca_dev_pct = dnmax
end
let ion_peak_ratio = ionpmax/ionp0
let gmv = deriv(iout)
meas dc gmd find gmv at=0
let gm_ms = abs(gmd)*1e3
let iin_peak_ratio = iinpmax/i0
print gm_ms nca_dev_pct ion_peak_ratio iin_peak_ratio dpmax dnmax
* the transfer against the law, for doc/plot_nca.py (the run folder only)
set wr_singlescale
set wr_vecnames
wrdata nca.dat iinp ionp pred iinq ionq predq
.endc
.end
