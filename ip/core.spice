* core: OTA + switched-capacitor CMFB + the vbcm replica: the block that is drawn (IHP SG13G2)
* vbcm comes from a replica of the OTA's common-mode devices (10u/1u, two 5u fingers, k I0 each):
* an 8.9u/1u NMOS (two fingers, same length) fed by ibcm = tail / 5 = 0.4 I0 from bias,
* diode-connected through a cascode on vbcn of the density of the OTA's output cascodes (3.2u/0.6u
* at ~9 uA), so its drain sits at the CM devices' drain voltage. The width, 8.9 um rather than the
* 8 um of the current ratio, centres the output common mode over the four corners: the CM devices
* need ~2 % over k I0 (D_n runs short) and carry less per width than the replica. On the cm
* bench's nominal sample: +0.8 / +2.0 / +1.6 / -1.6 mV at tt / ss_cold / ss_hot / ff_hot (9 um:
* +1.7 / +2.7 / +2.5 / -0.7 mV; 8 um ran ~9 mV lower on ota_op). In PD ibcm is off, vbcn is at VSS
* (cascode off) and vbcm is pulled to VSS.
* Ports vcmfb (the CMFB's output, the sense caps' node) and vcmg (the gates of the OTA's two CM
* devices) are joined outside, in the integrator: so a bench can break the common-mode loop between
* them on the drawn core too, whose extracted netlist has no internal probes.
* The two subcircuits that the core instantiates, each in its own file (paths from this file), so
* that this file is the core's whole schematic: the one simulated as the leaf and the one the
* drawn core is compared against.
.include ota.spice
.include cmfb.spice
.subckt core inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vcmfb vcmg vdda vss
Xota  inp inn outp outn vcmg vbn vbcn vbcp pd vdda vss ota
Xcmfb outp outn vcmfb vcmo ibcm c1 c1b c2 c2b rst vdda vss cmfb
* vbcm replica: ibcm enters at vbcm (the cascode's drain), the replica's gate
XRK   ibcm vbcn rd  vss sg13_lv_nmos w=3.2u l=0.6u
XR    rd   ibcm vss vss sg13_lv_nmos w=8.9u l=1u ng=2
XRpd  ibcm pd   vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends core
