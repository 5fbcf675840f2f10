qinj: differential charge injection and transfer of scnet, driven by clkgen
* scnet driven by clkgen (4 MHz CLK from 50 ohm, 1 ns edges), its summing nodes vinp/vinn held at
* 0.75 V and its outputs at 0.6 V by bench sources (the levels the OTA holds: no amplifier here).
* With the references equal to the sampled inputs, each side's ideal charge per cycle is zero and
* all charge into vinn/vinp is error: charge injection, clock feedthrough and incomplete settling.
* Output-referred: outp - outn moves by -(Qp - Qn)/Ci, Ci = 2 Cs as measured at this corner.
* Cases: Vin = +-0.3 V full scale (INP/INN 0.75/0.45 and back, DFB following, references
* 0.75/0.45) and Vin = 0 (all at 0.6 V, DFB alternating); then the transfer's sign and size with
* the real references (transfer_err_pct). One transient in three segments: two copies in one
* deck, or a second transient after alter, find no operating point at ss_cold (doc/failures.md).
.include ../ip/scnet.spice
.include ../ip/clkgen.spice
* No operating point: at ss_cold the DC solution of this deck (fA leakages, floating plates,
* stacked gates) is found or not by chance, whatever the options (doc/failures.md). The supplies
* ramp from 0 V instead (uic), with PD and rst high, so every latch powers up transparent.
Vdda  vdda 0 pwl(0 0 20n {vdd})
Vddd  vddd 0 pwl(0 0 20n {vddd})

Vclk  clks 0 pulse(0 {vddd} 50n 1n 1n 124n 250n)
Rclk  clks clk 50
* start in power-down and reset with the supplies, PD falls at 30 ns, rst 0.5 ns after the CLK
* edge at 50 ns that starts the first p1
Vpd   pds 0 pwl(0 0 20n {vddd} 30n {vddd} 31n 0)
Rpd   pds pd 50
Vrst  rsts 0 pwl(0 0 20n {vddd} 50.5n {vddd} 51.5n 0)
Rrst  rsts rst 50
* the quantiser's bit changes 1 ns after the CLK edge that starts p1 (ends p2)
Vdfb  dfbs 0 pulse(0 {vddd} 51n 1n 1n 249n 500n)
Rdfb  dfbs dfb 50
* one transient in three segments of eight cycles (CLK rises at 50 ns + n x 250 ns):
*   A, cycles 0-7:   Vin = +0.3 V with DFB = 1, -0.3 V with DFB = 0; VREFP/VREFN 0.75/0.45 V
*   B, cycles 8-15:  Vin = 0: INP = INN = VREFP = VREFN = 0.6 V, DFB alternating
*   C, cycles 16-23: INP/INN 0.75/0.45 V, VREFP/VREFN 0.9/0.3 V, DFB alternating (transfer check)
* segments change in the middle of a p1 (2.1 and 4.1 us), while no plate reaches a summing node;
* the first two cycles of each segment settle; six are measured
Xcka  clk pd rst a1 a1b a1d a1db a2 a2b a2d a2db ac1 ac1b ac2 ac2b vddd 0 clkgen
Vsa   sa 0 pwl(0 1 2100n 1 2101n 0)
Vsc   sc 0 pwl(0 0 4100n 0 4101n 1)
Bipa  ipa 0 v = v(sa) * (0.45 + 0.3 * v(dfbs) / {vddd}) + (1 - v(sa) - v(sc)) * 0.6 + v(sc) * 0.75
Bina  ina 0 v = v(sa) * (0.75 - 0.3 * v(dfbs) / {vddd}) + (1 - v(sa) - v(sc)) * 0.6 + v(sc) * 0.45
Ripa  ipa inpa 200
Rina  ina inna 200
Vcma  cmas 0 0.75
Vcoa  coas 0 0.6
Vrpa  rpas 0 pwl(0 0.75 2100n 0.75 2101n 0.6 4100n 0.6 4101n 0.9)
Vrna  rnas 0 pwl(0 0.45 2100n 0.45 2101n 0.6 4100n 0.6 4101n 0.3)
Rcma  cmas vcmia 100
Rcoa  coas vcmoa 100
Rrpa  rpas vrefpa 100
Rrna  rnas vrefna 100
Ccma  vcmia 0 10p
Ccoa  vcmoa 0 10p
Crpa  vrefpa 0 10p
Crna  vrefna 0 10p
Vvpa  vinpa 0 0.75
Vvna  vinna 0 0.75
Vopa  outpa 0 0.6
Vona  outna 0 0.6
Xdua  inpa inna vinpa vinna outpa outna vcmia vcmoa vrefpa vrefna dfb a1 a1b a1d a1db a2 a2b a2d a2db
+     rst vdda vddd 0 scnet
* phase-bus wiring, 10 fF a line, as in the top
Cwa1 a1 0 10f
Cwa2 a1b 0 10f
Cwa3 a1d 0 10f
Cwa4 a1db 0 10f
Cwa5 a2 0 10f
Cwa6 a2b 0 10f
Cwa7 a2d 0 10f
Cwa8 a2db 0 10f
* a replica of Cs, charged 0 -> 1 V by a 20 ns ramp (a steady current: an accurate integral),
* gives the capacitance at this corner
XCx   cx 0 cap_cmim w=25.77u l=25.77u
Vcx   cx 0 pulse(0 1 25n 20n 1n 100n 1)
.control
set num_threads=1
* (the charge integrals carry a numerical floor: transfer_err_pct reads ~0.4% at this 0.1 ns
* step and ~0.08% at 0.02 ns, on 0.3-0.9 pC; it is a sign and size check, not a precision one)
tran 0.1n 6.15u uic
meas tran qcx integ i(Vcx) from=0 to=50n
let cs = abs(qcx)
let ci = 2 * cs
set csv = "$&cs"
* windows from mid-p1 to the next mid-p1; sentinels catch a failed measure
let qd = 0
let qcm = 0
let terr = 0
foreach n 2 3 4 5 6 7 10 11 12 13 14 15 18 19 20 21 22 23
  let t1 = 112e-9 + $n * 250e-9
  let t2 = t1 + 250e-9
  let qp = 1
  let qn = 1
  meas tran qp integ i(Vvna) from=$&t1 to=$&t2
  meas tran qn integ i(Vvpa) from=$&t1 to=$&t2
  if $n lt 16
    let dq = abs(qp - qn) / ci
    let cq = abs(qp + qn) / 2 / ci
    let qd = qd gt dq ? qd : dq
    let qcm = qcm gt cq ? qcm : cq
  else
    * Qp - Qn = Cs (Vdac - Vin): +0.3 Cs with DFB = 1 (even cycles), -0.9 Cs with DFB = 0
    let vdac = ($n - 2 * floor($n / 2)) eq 0 ? 0.6 : -0.6
    let e = abs((qp - qn) / (cs * (vdac - 0.3)) - 1)
    let terr = terr gt e ? terr : e
  end
end
let qinj_mv = qd * 1e3
let qinj_cm_mv = qcm * 1e3
let transfer_err_pct = terr * 100
let cs_pf = cs * 1e12
echo "qinj_mv = $&qinj_mv"
echo "qinj_cm_mv = $&qinj_cm_mv"
echo "transfer_err_pct = $&transfer_err_pct"
echo "cs_pf = $&cs_pf"
.endc
.end
