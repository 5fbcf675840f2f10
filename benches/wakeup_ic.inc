* Initial state of the wakeup bench (review R3): after a long power-down the CMFB's floating nodes,
* both plates of each refresh capacitor Cr, may have leaked to either rail: circuit _lo starts with
* them at 0 V, circuit _hi at VDDA. vcmfb is not floating in power-down: the rst tie holds it at
* vbcm (pulled to VSS while PD is high), so it starts where the circuit puts it.
* The core runs extracted from its layout: its inner nets are named as in its schematic with the
* hierarchy flattened (xcmfb/arp becomes xcmfb_arp, signoff help drawn).
.ic v(xlo.xcore.xcmfb_arp)=0 v(xlo.xcore.xcmfb_brp)=0 v(xlo.xcore.xcmfb_arn)=0 v(xlo.xcore.xcmfb_brn)=0
.ic v(xhi.xcore.xcmfb_arp)={vdd} v(xhi.xcore.xcmfb_brp)={vdd} v(xhi.xcore.xcmfb_arn)={vdd}
+   v(xhi.xcore.xcmfb_brn)={vdd}
