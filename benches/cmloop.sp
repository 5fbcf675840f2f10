cmloop: loop gain of the common-mode loop through the switched-capacitor CMFB (rows cm_loop, cm_loop_sign, cm_loop_hold; R2, R8)
* The core (OTA + CMFB + vbcm replica, through its ports only, so that the deck runs the drawn
* core's extraction as it runs the schematic; the CMFB with c1 held high: Cr off the outputs, the
* lighter load and the faster loop) on bias (IBIAS from a transistor source); the DC effect of
* the refresh by tb_cmdc (bench) on f from the outputs and the core's vbcm (ibcm). Outputs loaded
* by {cload} and by the sampling-phase network (Ci = 2 pF to the input nodes, Cp = 0.33 pF
* there), inputs held at 0.75 V CM by a DC-only differential tie (bench).
* The loop is broken between the core's pins vcmfb (f, the CMFB's output, the sense caps' node)
* and vcmg (x, the CM devices' gates) by a series source: T = -v(f)/v(x). The voltage injection
* reads T high by about the ratio of the CM devices' gate capacitance to the sense node's (~0.1);
* both numbers below carry it.
* Printed: pm_deg (180 + phase of T where |T| = 1), ugf_mhz, lf_phase_deg (phase of T at 1 kHz:
* near 0 for negative feedback, near +-180 for positive), lf_gain_db, vcm_out (V, the output
* common mode at the operating point: a loop that cannot balance latches its DC model at a rail,
* where the small-signal phase no longer tells the sign, so vcm_out is judged on its own).
* c2b high turns the CMFB's c2 dummies on, and their gate leakage into vcmfb through tb_cmdc's
* 100 Mohm lowers vcm_out by about 10 mV at ff_hot (0.591 against 0.6005 V with c2b low); in
* operation vcmfb is refreshed every cycle and that leakage moves nothing.
.param cload=2p
.include cmdc.inc
.include front.inc
Vdda  vdda 0 {vdd}
Vsib  vsib 0 {vdd}
Xib   ibias vsib tb_ibias
Xpd   pd 0 tb_pd
Xbias ibias pd vbn vbcn vbcp ibcm vdda 0 bias
Vcmo  vcmo 0 0.6
Vc1   c1 0 {vdd}
Vc1b  c1b 0 0
Vc2   c2 0 0
Vc2b  c2b 0 {vdd}
Vrst  rst 0 0
X1    inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst f x vdda 0 core
Xd1   outp outn f vcmo ibcm tb_cmdc
Vinj  x f dc 0 ac 1
Cip   outp inn 2p
Cin   outn inp 2p
Cpp   inp 0 0.33p
Cpn   inn 0 0.33p
Bdn   xdn 0 V = 0.75 + (v(outp) - v(outn))/2
Rdn   xdn inn 1G
Bdp   xdp 0 V = 0.75 - (v(outp) - v(outn))/2
Rdp   xdp inp 1G
Clp   outp 0 {cload}
Cln   outn 0 {cload}
.control
set num_threads=1
op
let vcm_out = (v(outp) + v(outn))/2
print vcm_out
ac dec 40 100 10G
let t = -v(f)/v(x)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac lfph find tph at=1e3
meas ac lfdb find tdb at=1e3
let lf_phase_deg = lfph
let lf_gain_db = lfdb
print lf_phase_deg lf_gain_db
* a loop whose gain never reaches 1 has no margin to print: pm_deg and ugf_mhz are then left
* out, so the cm_loop row reads not measured (a miss), while vcm_out and the low-frequency
* figures are still judged
let tdbmax = vecmax(tdb)
if tdbmax > 0
  meas ac fu when tdb=0
  meas ac phu find tph when tdb=0
  let pm_deg = 180 + phu
  let ugf_mhz = fu/1e6
  print pm_deg ugf_mhz
else
  echo "cmloop: loop gain below 0 dB at every frequency, no unity crossing"
end
.endc
.end
