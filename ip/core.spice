* core: OTA + switched-capacitor CMFB + the vbcm replica: the block that is drawn (IHP SG13G2)
* vbcm comes from a replica of the OTA's common-mode devices (10u/1u at 12.5 uA each): a 4u/1u
* NMOS (4 um2, same length, same current density at ibcm = 5 uA from bias), diode-connected through
* a cascode on vbcn of the density of the OTA's output cascodes (1.6u/0.3u at 5 uA = 3.1 uA/um),
* so its drain sits at the CM devices' drain voltage. At vcmfb = vbcm each CM device carries
* k I0 = 12.5 uA. In PD ibcm is off, vbcn is at VSS (cascode off) and vbcm is pulled to VSS.
.subckt core inp inn outp outn vcmo ibcm vbn vbcn vbcp pd c1 c1b c2 c2b rst vdda vss
Xota  inp inn outp outn vcmfb vbn vbcn vbcp pd vdda vss ota
Xcmfb outp outn vcmfb vcmo ibcm c1 c1b c2 c2b rst vdda vss cmfb
* vbcm replica: ibcm enters at vbcm (the cascode's drain), the replica's gate
XRK   ibcm vbcn rd  vss sg13_lv_nmos w=1.6u l=0.6u
XR    rd   ibcm vss vss sg13_lv_nmos w=4u l=1u
XRpd  ibcm pd   vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw_vbcm ibcm vss 4f
.ends core
