bias: bias lines after PD falls (t = 1 us), bias current on and in PD (block budget)
* bias fed by IBIAS from a transistor source (tb_ibias, PMOS mirror on its own bench supply), on
* its own supply pin so that its current reads alone; loaded by its next stage: the core (OTA +
* CMFB + vbcm replica) as after PD falls in the integrator: rst high (vcmfb tied to vbcm), outputs
* tied to VCMO through 2 kohm (the reset ties), inputs at VCMI; VCMI/VCMO through 100 ohm + 10 pF.
* PD from 50 ohm with 1 ns edges.
* Printed: t_settle_ns (from PD falling until vbn, vbcn, vbcp and vbcm all stay within 1% of their
* values at 3 us), i_on_ua (bias VDDA current + IBIAS, mean over 2.5-3 us), i_pd_ua (the same in
* PD, mean over 0.5-0.9 us), and the line voltages (V).
* core: a cell of signoff/integrator.toml, which drops this copy; the load's schematic (with the
* OTA and CMFB it includes) in signoff/bias.toml, which judges bias alone.
.include ../ip/core.spice
.include front.inc
Vdda  vdda 0 {vdd}
Vdb   vdb 0 {vdd}
Vsib  vsib 0 {vdd}
Xib   ibs vsib tb_ibias
Vib   ibs ibias 0
Xref  vcmi vcmo vrefp vrefn 0 tb_refs
Vpd   pds 0 PULSE({vdd} 0 1u 1n 1n 10u 20u)
Rpd   pds pd 50
Vrs   rst 0 {vdd}
Vc1   c1 0 0
Vc1b  c1b 0 {vdd}
Vc2   c2 0 0
Vc2b  c2b 0 {vdd}
Xbias ibias pd vbn vbcn vbcp ibcm vdb 0 bias
Xcore vcmi vcmi outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda 0 core
Rtp   outp vcmo 2k
Rtn   outn vcmo 2k
.control
set num_threads=1
save v(vbn) v(vbcn) v(vbcp) v(ibcm) i(Vdb) i(Vib)
tran 1n 3u
let tt = time
let en = abs(v(vbn) - v(vbn)[length(tt)-1])/v(vbn)[length(tt)-1]
let ecn = abs(v(vbcn) - v(vbcn)[length(tt)-1])/v(vbcn)[length(tt)-1]
let ecp = abs(v(vbcp) - v(vbcp)[length(tt)-1])/v(vbcp)[length(tt)-1]
let ecm = abs(v(ibcm) - v(ibcm)[length(tt)-1])/v(ibcm)[length(tt)-1]
let late = tt gt 1.001u
let tn = vecmax(tt*(en gt 0.01)*late)
let tcn = vecmax(tt*(ecn gt 0.01)*late)
let tcp = vecmax(tt*(ecp gt 0.01)*late)
let tcm = vecmax(tt*(ecm gt 0.01)*late)
let tl = vecmax(tn)
if tcn > tl
  let tl = tcn
end
if tcp > tl
  let tl = tcp
end
if tcm > tl
  let tl = tcm
end
let t_settle_ns = (tl - 1u)*1e9
let itot = -i(Vdb) + i(Vib)
meas tran ionx avg itot from=2.5u to=3u
meas tran ipdx avg itot from=0.5u to=0.9u
let i_on_ua = ionx*1e6
let i_pd_ua = ipdx*1e6
let vbn_v = v(vbn)[length(tt)-1]
let vbcn_v = v(vbcn)[length(tt)-1]
let vbcp_v = v(vbcp)[length(tt)-1]
let vbcm_v = v(ibcm)[length(tt)-1]
let settle_vbn_ns = (tn - 1u)*1e9
let settle_vbcn_ns = (tcn - 1u)*1e9
let settle_vbcp_ns = (tcp - 1u)*1e9
let settle_vbcm_ns = (tcm - 1u)*1e9
print t_settle_ns i_on_ua i_pd_ua vbn_v vbcn_v vbcp_v vbcm_v settle_vbn_ns settle_vbcn_ns settle_vbcp_ns settle_vbcm_ns
.endc
.end
