ota_fit: the OTA's large- and small-signal characteristics for its Verilog-A model (model/ota.va)
* The core (OTA + CMFB + vbcm replica) through its ports only, so that the deck runs the drawn
* core's extraction as it runs the schematic, on bias (IBIAS from a transistor source), with the
* CMFB in its integrate-phase state (c2 high: Cr across Cc; c1, rst low) and its vcmfb pin joined
* to vcmg as in the integrator; the DC model of the refresh (tb_cmdc, bench) sets vcmfb's DC.
* The outputs are held by bench sources at 0.6 V +- vod/2 through 0 V current probes, the inputs
* at 0.75 V +- vid/2 through 0 V probes: with both held, every figure is a short-circuit one.
*   slew_p.dat / slew_n.dat: the output current against vid (-0.4..+0.4 V) at vod = +0.3 / -0.3 V,
*     the output levels where the integrator's 0.6 V steps end (review R21): the class-AB law and
*     its limit I_peak.
*   rout_m.dat / rout_p.dat: the output current against vod (-0.5..+0.5 V) at vid = -1 and +1 mV:
*     the transconductance and the output conductance, so the DC gain, against the output level.
*   ac_in_p.dat / ac_in_n.dat: the short-circuit output current and the input current against
*     frequency for an AC vid, at vod = +0.3 / -0.3 V: gm, its fall and phase (the non-dominant
*     pole) and the input capacitance.
*   ac_out.dat: the output current against frequency for an AC vod at vod = 0, of the core and of
*     a second CMFB (X2, its schematic, the one that the model bench's deck keeps beside the
*     model) held the same way: the core's output capacitance less the CMFB's is the OTA's own
*     (its drains, the output wiring and the CMFB's parasitics in the drawn core).
* meas/ota_fit.py reads them and prints the fitted parameters (post of bench ota_fit, and the
* model bench, which runs this deck itself).
.include ../ip/cmfb.spice
.include cmdc.inc
.include front.inc
Vdda  vdda 0 {vdd}
Vsib  vsib 0 {vdd}
Xib   ibias vsib tb_ibias
Xpd   pd 0 tb_pd
Xbias ibias pd vbn vbcn vbcp ibcm vdda 0 bias
Vcmo  vcmo 0 0.6
Vc1   c1 0 0
Vc1b  c1b 0 {vdd}
Vc2   c2 0 {vdd}
Vc2b  c2b 0 0
Vrst  rst 0 0
X1    inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmfb vdda 0 core
Xcm   outp outn vcmfb vcmo ibcm tb_cmdc
* inputs: 0.75 V +- vid/2 (bench)
Vid   vid 0 dc 0 ac 0
Eip   ipx vic vid 0 0.5
Ein   inx vic vid 0 -0.5
Vic   vic 0 0.75
Vsp   ipx inp 0
Vsn   inx inn 0
* outputs: 0.6 V +- vod/2 (bench); i(Vmp), i(Vmn): current out of the core's outputs
Vod   vod 0 dc 0 ac 0
Eop   opx voc vod 0 0.5
Eon   onx voc vod 0 -0.5
Voc   voc 0 0.6
Vmp   outp opx 0
Vmn   outn onx 0
* the CMFB alone (schematic), held at the same levels, for its share of the output capacitance;
* vbcm is the core's replica's (the ibcm pin), through switches that are open in this state
X2    outp2 outn2 vcmfb2 vcmo ibcm c1 c1b c2 c2b rst vdda 0 cmfb
Xcm2  outp2 outn2 vcmfb2 vcmo ibcm tb_cmdc
Vmp2  outp2 opx 0
Vmn2  outn2 onx 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- at each end level: the law (DC sweep of vid) and the AC transconductance ----
alter Vod dc = 0.3
dc Vid -0.4 0.4 0.004
let iop = i(Vmp)
let ion = i(Vmn)
wrdata slew_p.dat iop ion
destroy all
alter Vid ac = 1
ac dec 20 100k 2G
let gr = real(i(Vmp) - i(Vmn))
let gi = imag(i(Vmp) - i(Vmn))
let yr = real(i(Vsp))
let yi = imag(i(Vsp))
wrdata ac_in_p.dat gr gi yr yi
destroy all
alter Vid ac = 0
alter Vod dc = -0.3
dc Vid -0.4 0.4 0.004
let iop = i(Vmp)
let ion = i(Vmn)
wrdata slew_n.dat iop ion
destroy all
alter Vid ac = 1
ac dec 20 100k 2G
let gr = real(i(Vmp) - i(Vmn))
let gi = imag(i(Vmp) - i(Vmn))
let yr = real(i(Vsp))
let yi = imag(i(Vsp))
wrdata ac_in_n.dat gr gi yr yi
destroy all
alter Vid ac = 0
* ---- gain against the output level: vid = -1 mV and +1 mV ----
alter Vid dc = -0.001
dc Vod -0.5 0.5 0.01
let iop = i(Vmp)
let ion = i(Vmn)
wrdata rout_m.dat iop ion
destroy all
alter Vid dc = 0.001
dc Vod -0.5 0.5 0.01
let iop = i(Vmp)
let ion = i(Vmn)
wrdata rout_p.dat iop ion
destroy all
alter Vid dc = 0
* ---- output admittance at vod = 0 ----
alter Vod dc = 0
alter Vod ac = 1
ac dec 20 100k 2G
let yr = real(i(Vmp) - i(Vmn))
let yi = imag(i(Vmp) - i(Vmn))
let y2r = real(i(Vmp2) - i(Vmn2))
let y2i = imag(i(Vmp2) - i(Vmn2))
wrdata ac_out.dat yr yi y2r y2i
.endc
.end
