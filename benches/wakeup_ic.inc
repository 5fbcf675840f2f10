* Initial state of the wakeup bench (review R3): after a long power-down the CMFB's floating nodes,
* both plates of each refresh capacitor Cr, may have leaked to either rail: circuit _lo starts with
* them at 0 V, circuit _hi at VDDA. vcmfb is not floating in power-down: the rst tie holds it at
* vbcm (pulled to VSS while PD is high), so it starts where the circuit puts it.
* Node names follow ip/core.spice and ip/cmfb.spice.
.ic v(xlo.xcore.xcmfb.arp)=0 v(xlo.xcore.xcmfb.brp)=0 v(xlo.xcore.xcmfb.arn)=0 v(xlo.xcore.xcmfb.brn)=0
.ic v(xhi.xcore.xcmfb.arp)={vdd} v(xhi.xcore.xcmfb.brp)={vdd} v(xhi.xcore.xcmfb.arn)={vdd}
+   v(xhi.xcore.xcmfb.brn)={vdd}
