ron: switch on-resistance time constants of scnet at their nodes' voltages
* Each switch cell of ip/scnet.spice (the very cells scnet instantiates), closed by VDDD-level
* gates, with 1 mV across it, swept 0..vdd (DC). For each switch the worst R x C over the node
* range it sees in operation, with its capacitor as measured at this corner (AC, 1 MHz):
*   in   input sampling, INP -> plate          0.45-0.75 V  Cs + plate parasitic (100 fF)
*   cm   top plate -> VCMI (p1)                0.70-0.80 V  Cs + top wiring (5 fF)
*   sum  top plate -> virtual ground (p2)      0.70-0.80 V  Cs + top wiring (5 fF)
*   rp   plate -> VREFP (p2d), PMOS            0.66-0.95 V  Cs + plate parasitic
*   rn   plate -> VREFN (p2d), NMOS            0.25-0.54 V  Cs + plate parasitic
* (the references are 0.9/0.3 V for the 0.6 V settling step and 0.71/0.49 V in the second-order
* loop, model/loop2.py: each reference +-50 mV)
*   tout output -> VCMO (rst)                  0.50-0.70 V  Ci (2 Cs) + bottom plates (200 fF)
*   tin  summing node -> VCMI (rst)            0.70-0.80 V  Ci + wiring (5 fF)
* The reference switches meet the plate at the input level (0.45-0.75 V) when p2d rises, but
* then their source sits on the reference (|Vgs| = VREFP for the PMOS, VDDD - VREFN for the NMOS)
* from the start, so it is the settled end, ref +-50 mV, that sets their tail.
* The charge injection is benches/qinj.sp (a transient of scnet with clkgen): in one deck with
* this sweep, the DC solution of the clocked circuit fails at ss_cold (doc/failures.md).
.include ../ip/scnet.spice
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}

Vx    x 0 0.6
Von   gon 0 {vddd}
Voff  goff 0 0
Vb_in   x y_in   1m
Vb_cm   x y_cm   1m
Vb_sum  x y_sum  1m
Vb_rp   x y_rp   1m
Vb_rn   x y_rn   1m
Vb_tout x y_tout 1m
Vb_tin  x y_tin  1m
Xr_in   x y_in   gon goff vdda 0 scnet_sw_in
Xr_cm   x y_cm   gon goff vdda 0 scnet_sw_ota
Xr_sum  x y_sum  gon goff vdda 0 scnet_sw_ota
Xr_rp   x y_rp   gon goff vdda 0 scnet_sw_rp
Xr_rn   x y_rn   gon goff vdda 0 scnet_sw_rn
Xr_tout x y_tout gon goff vdda 0 scnet_sw_tout
Xr_tin  x y_tin  gon goff vdda 0 scnet_sw_tin

* a replica of Cs gives the capacitance at this corner (1 MHz)
XCx   cx 0 cap_cmim w=25.77u l=25.77u
Vcx   cx 0 dc 0 ac 1
.csparam vmax={vdd}
.control
set num_threads=1
ac lin 1 1meg 1meg
let cs = abs(imag(i(Vcx))) / (2 * pi * 1e6)
set csv = "$&cs"
let cs_pf = cs * 1e12
echo "cs_pf = $&cs_pf"
dc Vx 0 $&vmax 0.005
let cs = $csv
let ci = 2 * cs
let vx = v(x)
let r_in   = 1m / abs(i(Vb_in))
let r_cm   = 1m / abs(i(Vb_cm))
let r_sum  = 1m / abs(i(Vb_sum))
let r_rp   = 1m / abs(i(Vb_rp))
let r_rn   = 1m / abs(i(Vb_rn))
let r_tout = 1m / abs(i(Vb_tout))
let r_tin  = 1m / abs(i(Vb_tin))
let m_in  = (vx ge 0.449) * (vx le 0.751)
let m_ota = (vx ge 0.699) * (vx le 0.801)
let m_rp  = (vx ge 0.659) * (vx le 0.951)
let m_rn  = (vx ge 0.249) * (vx le 0.541)
let m_out = (vx ge 0.499) * (vx le 0.701)
let tau_in_ns   = vecmax(r_in * m_in)    * (cs + 100f) * 1e9
let tau_cm_ns   = vecmax(r_cm * m_ota)   * (cs + 5f) * 1e9
let tau_sum_ns  = vecmax(r_sum * m_ota)  * (cs + 5f) * 1e9
let tau_rp_ns   = vecmax(r_rp * m_rp)    * (cs + 100f) * 1e9
let tau_rn_ns   = vecmax(r_rn * m_rn)    * (cs + 100f) * 1e9
let tau_tout_ns = vecmax(r_tout * m_out) * (ci + 200f) * 1e9
let tau_tin_ns  = vecmax(r_tin * m_ota)  * (ci + 5f) * 1e9
let tau_max_ns = tau_in_ns
let tau_max_ns = tau_max_ns gt tau_cm_ns ? tau_max_ns : tau_cm_ns
let tau_max_ns = tau_max_ns gt tau_sum_ns ? tau_max_ns : tau_sum_ns
let tau_max_ns = tau_max_ns gt tau_rp_ns ? tau_max_ns : tau_rp_ns
let tau_max_ns = tau_max_ns gt tau_rn_ns ? tau_max_ns : tau_rn_ns
let tau_max_ns = tau_max_ns gt tau_tout_ns ? tau_max_ns : tau_tout_ns
let tau_max_ns = tau_max_ns gt tau_tin_ns ? tau_max_ns : tau_tin_ns
echo "tau_in_ns = $&tau_in_ns"
echo "tau_cm_ns = $&tau_cm_ns"
echo "tau_sum_ns = $&tau_sum_ns"
echo "tau_rp_ns = $&tau_rp_ns"
echo "tau_rn_ns = $&tau_rn_ns"
echo "tau_tout_ns = $&tau_tout_ns"
echo "tau_tin_ns = $&tau_tin_ns"
echo "tau_max_ns = $&tau_max_ns"
wrdata ron_curves.txt r_in r_cm r_rp r_rn r_tout r_tin
.endc
.end
