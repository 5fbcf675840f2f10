* bias: bias lines of the first integrator's OTA, IHP SG13G2 sg13_lv
* IBIAS = 10 uA (in, from the chip's reference) into an NMOS diode: vbn for the OTA tail (5x).
* Mirrors: ~2.5 uA each for the vbcn and vbcp generators (2u/4u off the diode); ibcm (sourced
* into the vbcm replica in core) from a cascoded copy of the tail. Total 10 + 2.5 + 2.5 + 2.5 +
* 2 x 9.3 = 36 uA by design, against the 40 uA budget with the 10 uA reference.
* Cascode biases are self-biased stacks: a replica of the OTA cascodes at their current density
* (NMOS 3.1 uA/um, PMOS 0.71 uA/um) on a triode device with the same gate, whose Vds sets how far the
* cascoded drains sit from the rail (~0.15-0.2 V: headroom for +-0.15 V a side at 1.08 V).
* pd = 1 (VDDA level): the IBIAS path opens (series switch), vbn and vbcn go to VSS, vbcp and the
* PMOS mirror gates to VDDA (so ibcm is off). pdb from an inverter inside.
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

* ---- NMOS mirror (~2.5 uA: 2u/4u off the 4u/2u diode) into the PMOS mirror diode ----
XNM1   vpm  vbn  vss  vss sg13_lv_nmos w=2u l=4u
XPM0   vpm  vpm  vdda vdda sg13_lv_pmos w=4u l=1u
XPDvpm vpm  pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* ---- vbcn: ~2.5 uA into a cascode replica (0.8u/0.6u, 3.1 uA/um) on a triode device ----
* the triode device 0.2u/0.5u puts the NMOS cascodes' sources ~0.2 V up (D_n's Vdsat ~0.18 V at
* ss_hot). Its length also sets A's Vds against D's in the NMOS NCAs, hence D_p/D_n (ota_match):
* L = 0.5 / 0.6 / 0.7 / 0.85 / 1.2 um gave 0.77 / 0.98 / 1.5 / 2.3 / 4.0 % at worst over the four
* corners (ota_op), and the lowest gain 54.5 / 54.7 / 55.0 dB at ss_hot for 0.5 / 0.6 / 0.7 um.
XPM1   vbcn vpm  vdda vdda sg13_lv_pmos w=4u l=1u
XNCR   vbcn vbcn xn   vss sg13_lv_nmos w=0.8u l=0.6u
XNTR   xn   vbcn vss  vss sg13_lv_nmos w=0.2u l=0.5u
XPDvbcn vbcn pd  vss  vss sg13_lv_nmos w=0.5u l=0.13u

* ---- vbcp: ~2.5 uA sunk from a PMOS cascode replica on a PMOS triode device ----
* replica 3.5u/0.4u at 2.5 uA: the PMOS cascodes' density (32u/0.4u at I0 ~22.8 uA, 0.71 uA/um).
* The triode device has D's length (0.3 um), so its drop tracks D's overdrive over temperature and
* process: D's Vsd ~0.21 V at ss_hot (Vdsat 0.19 V), leaving 0.12-0.14 V to the cascode at +0.15 V
* a side on 1.08 V. Swept at 5 uA over 0.5u/1u .. 1u/0.3u at four corners, 0.5u/0.3u gave the
* highest lowest gain (54 dB at ss_hot; 1u/0.3u 54.1, 0.5u/0.6u 50.5, 0.5u/1u 47.6). At 2.5 uA (the
* bias row's 40 uA) 0.2u/0.3u .. 0.5u/0.3u gave 51.8 / 54.7 / 55.2 / 55.3 / 55.1 dB at ss_hot for
* 0.2 / 0.3 / 0.35 / 0.4 / 0.5 um: 0.4u/0.3u, with 59.5 dB or more at the other corners.
XNM2   vbcp vbn  vss  vss sg13_lv_nmos w=2u l=4u
XPCR   vbcp vbcp xp   vdda sg13_lv_pmos w=3.5u l=0.4u
XPTR   xp   vbcp vdda vdda sg13_lv_pmos w=0.4u l=0.3u
XPDvbcp vbcp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* ---- ibcm: sourced to the vbcm replica in core, a fifth of the OTA's tail ----
* The CM devices must carry D_p - D_n = k I0 at vcmfb = vbcm, and I0 is half of whatever the
* tail carries (its cascoded bottom device runs ~9% under the 5x of the diode above, whose Vds is
* its Vgs). So ibcm is taken from a cascoded copy of the tail, not from the diode: one whole tail
* finger (4u/2u against the tail's five) on a cascode of the tail cascode's density, so
* ibcm = tail / 5 = 0.4 I0 whatever the tail's error. A 2u/2u half finger (tail / 10) ran 6-16 %
* under a tenth over the corners (narrow-width threshold shift), which moved the output common mode
* by 8.5 mV from ss_cold to ff_hot (ota_op); the whole finger tracks within 4 mV.
XNT2   xt2  vbn  vss  vss sg13_lv_nmos w=4u l=2u
XNT2K  vpc  vbcn xt2  vss sg13_lv_nmos w=4u l=0.5u
* PMOS 1:1 mirror into ibcm (L = 1 um: ~1% from the 0.2 V Vds difference)
XPM3   vpc  vpc  vdda vdda sg13_lv_pmos w=4u l=1u
XPM2   ibcm vpc  vdda vdda sg13_lv_pmos w=4u l=1u
XPDvpc vpc  pdb  vdda vdda sg13_lv_pmos w=0.5u l=0.13u
.ends bias
