* bias: bias lines of the first integrator's OTA, IHP SG13G2 sg13_lv
* IBIAS = 10 uA (in, from the chip's reference) into an NMOS diode: vbn for the OTA tail (5x).
* Mirrors: 5 uA each for the vbcn and vbcp generators and for ibcm (sourced into the vbcm
* replica in core). Total 10 + 5 + 5 + 5 + 5 = 30 uA (budget 40 uA).
* Cascode biases are self-biased stacks: a replica of the OTA cascodes at their current density
* (3.1 uA a 1u/0.3u finger) on a triode device with the same gate, whose Vds sets how far the
* cascoded drains sit from the rail (~0.15-0.2 V: headroom for +-0.15 V a side at 1.08 V).
* pd = 1 (VDDA level): the IBIAS path opens (series switch), vbn and vbcn go to VSS, vbcp and the
* PMOS mirror gate to VDDA (so ibcm is off). pdb from an inverter inside.
.subckt bias ibias pd vbn vbcn vbcp ibcm vdda vss

* ---- pd complement ----
XIpdP  pdb pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XIpdN  pdb pd vss  vss  sg13_lv_nmos w=0.3u l=0.13u

* ---- IBIAS diode: series switch opens the path in PD ----
* switch 2u/0.13u: ~1 kohm on, 10 mV at 10 uA
XSW    ibias pdb vbn  vss sg13_lv_nmos w=2u l=0.13u
* the diode 4u/2u (one tail finger): the tail in ota is 5 fingers, 50 uA
XND    vbn  vbn  vss  vss sg13_lv_nmos w=4u l=2u
XPDvbn vbn  pd   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* ---- NMOS mirror (5 uA, half a tail finger) into the PMOS mirror diode ----
XNM1   vpm  vbn  vss  vss sg13_lv_nmos w=2u l=2u
XPM0   vpm  vpm  vdda vdda sg13_lv_pmos w=4u l=1u
XPDvpm vpm  pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* ---- vbcn: 5 uA into a cascode replica (1.6u/0.3u, 3.1 uA/um) on a triode device ----
XPM1   vbcn vpm  vdda vdda sg13_lv_pmos w=4u l=1u
XNCR   vbcn vbcn xn   vss sg13_lv_nmos w=1.6u l=0.6u
XNTR   xn   vbcn vss  vss sg13_lv_nmos w=0.5u l=1u
XPDvbcn vbcn pd  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* ---- vbcp: 5 uA sunk from a PMOS cascode replica on a PMOS triode device ----
XNM2   vbcp vbn  vss  vss sg13_lv_nmos w=2u l=2u
XPCR   vbcp vbcp xp   vdda sg13_lv_pmos w=1.6u l=0.6u
XPTR   xp   vbcp vdda vdda sg13_lv_pmos w=0.5u l=1u
XPDvbcp vbcp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* ---- ibcm: 5 uA sourced to the vbcm replica in core ----
XPM2   ibcm vpm  vdda vdda sg13_lv_pmos w=4u l=1u

* ---- wire-load estimates (delete once drawn) ----
Cw_vpm vpm  vss 3f
.ends bias
