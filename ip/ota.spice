* ota: Type-II class-AB single-stage OTA (technique of "Class-AB Single-Stage OpAmp for Low-Power
* Switched-Capacitor Circuits", Sutula, Dei, Teres and Serra-Graells, 2015), IHP SG13G2 sg13_lv.
*
* NMOS input pair (input CM 0.75 V) on a tail of 2 I0 (I0 = 25 uA) from vbn. Each input device
* feeds a PMOS non-linear current amplifier (NCA) half made of two Type-II cells sharing gp and yp:
*   A  = 4 units, diode (gate gp) fed by the input device      -> carries Iin
*   A' = 4(1-k) units, class-A copy of A, drain to the NMOS NCA of the other output
*   B  = 3 + 3(1-k) units, triode, gate at the other half's gp (cross-coupled)
*   C  = 1 + (1-k) units, triode, gate at its own gp (split, self-biased limiter)
*   D  = 2 units, output device, gate gp                        -> carries Iin at the bias point
* The NMOS NCAs (A/B/C/D = 4/3/1/2, all scaled by 1-k, fed by the copies) drive the NMOS output
* devices; a common-mode device (gate vcmfb) in parallel with each NMOS output device under its
* cascode carries the share k of the branch. k = 0.5.
* PMOS unit = 4 fingers of 1u/0.3u (two fingers in the first cut): at ss_hot (85 C, 1.08 V) D_p
* and its cascode share 0.33 V at +0.15 V a side, and D at the NCA's highest density had a Vdsat of
* 0.24 V, which left its cascode in triode (gain 42.5 dB). Twice the width brings D's Vdsat to
* ~0.19 V; the law's ratios stay whole fingers. NMOS unit = 1 finger of 1u/0.3u ((1-k) cell): the
* NMOS outputs have 0.45 V at -0.15 V a side. All NCA devices use L = 0.3 um; the wider PMOS gates
* (~0.25 pF a node) put the NCA poles near 250 MHz, so the sampling phase gets a load by design
* (scnet_p1load in scnet).
* A, A' and D of a half are each cascoded by a device of equal current density on one bias line,
* so their drains sit at one voltage (the diode is a cascoded diode, its gate taken from the
* cascode's drain). In an NMOS NCA, A's source sits ~40 mV up on B||C and its Vds was 0.127 V
* (under its Vdsat) against D's 0.175 V at ss_hot: A's cascode runs at two thirds of D's cascode
* density (6u/0.6u), which lifts A's drain by ~20 mV, and vbcn is ~30 mV higher (bias).
* Sign: outp - outn = +A (inp - inn): inp's device feeds the PMOS half whose D drives outp, and
* its copy feeds the NMOS NCA that drives outn.
* Quiescent VDDA current: tail 2 I0 + copies 2(1-k) I0 + outputs 2 I0 = 5 I0 = 125 uA by design;
* 114 uA measured at tt: the cascoded tail's bottom device (Vds ~0.15 V) runs 9% under the 5x of
* the bias diode (Vds = Vgs), so I0 = 22.8 uA.
* pd = 1 (VDDA levels): the NCA gates are clamped off (PMOS gates to VDDA, NMOS gates to VSS); the
* bias lines go to their off rails in bias (vbn, vbcn to VSS, vbcp to VDDA), so the tail and every
* cascode are off; the CM devices, whose gate vcmfb is held in PD, sit under the NMOS cascodes.
.subckt ota inp inn outp outn vcmfb vbn vbcn vbcp pd vdda vss

* ---- input pair and tail ----
* gm1 ~ 0.45 mS at 25 uA (gm/Id ~ 18): Gm ~ 3.6 gm1 ~ 1.6 mS at tt, >= 0.8 mS at ss_cold
XM1   gp_p inp  tail vss sg13_lv_nmos w=8u l=0.3u ng=4
XM2   gp_n inn  tail vss sg13_lv_nmos w=8u l=0.3u ng=4
* tail 2 I0 = 50 uA: 5x the bias diode (4u/2u at 10 uA), cascoded on vbcn. In the sampling phase
* the input nodes float on Ci and follow the output CM (x0.86): a tail with plain gds closes a
* positive CM loop (k dItail/2 a side into the CM output resistance) that measured 2.1 with a
* 2u-long tail alone, which inverts the CM loop the CMFB sees; the cascode cuts it ~20x.
* Headroom: tail node ~0.33 V (tt), ~0.28 V (ss_cold); cascode source at vbcn - Vgs ~0.15 V.
XMT   tailc vbn  vss  vss sg13_lv_nmos w=20u l=2u ng=5
XMTK  tail  vbcn tailc vss sg13_lv_nmos w=20u l=0.5u ng=5

* ---- PMOS NCA, half p (drives outp), fed by XM1 ----
* A: 16 fingers (4 units), cascoded diode: gate gp_p at the cascode's drain. Cascodes: W/L 80 at
* 0.71 uA/um (D's 32u/0.4u at I0), Vdsat ~0.15 V at ss_hot; A and A' at the same density
XPAp   da_p  gp_p yp_p vdda sg13_lv_pmos w=16u l=0.3u ng=16
XPKAp  gp_p  vbcp da_p vdda sg13_lv_pmos w=32u l=0.4u ng=32
* A': 8 fingers (4(1-k) units), copy to the NMOS NCA of outn; cascode of equal density
XPA2p  dc_p  gp_p yp_p vdda sg13_lv_pmos w=8u l=0.3u ng=8
XPKA2p gn_n  vbcp dc_p vdda sg13_lv_pmos w=16u l=0.4u ng=16
* B: 12 + 6 fingers (3 + 3(1-k) units), gate at the other half's gp
XPBp   yp_p  gp_n vdda vdda sg13_lv_pmos w=18u l=0.3u ng=18
* C: 4 + 2 fingers (1 + (1-k) units), gate at its own gp
XPCp   yp_p  gp_p vdda vdda sg13_lv_pmos w=6u l=0.3u ng=6
* D: 8 fingers (2 units, twice the density of A); its output cascode has A's cascode density, so
* D's drain sits at A's drain voltage; vbcp (bias) puts D's Vsd at ~1.1 Vdsat, the rest to the cascode
XPDp   do_p  gp_p vdda vdda sg13_lv_pmos w=8u l=0.3u ng=8
XPKDp  outp  vbcp do_p vdda sg13_lv_pmos w=32u l=0.4u ng=32

* ---- PMOS NCA, half n (drives outn), fed by XM2 ----
XPAn   da_n  gp_n yp_n vdda sg13_lv_pmos w=16u l=0.3u ng=16
XPKAn  gp_n  vbcp da_n vdda sg13_lv_pmos w=32u l=0.4u ng=32
XPA2n  dc_n  gp_n yp_n vdda sg13_lv_pmos w=8u l=0.3u ng=8
XPKA2n gn_p  vbcp dc_n vdda sg13_lv_pmos w=16u l=0.4u ng=16
XPBn   yp_n  gp_p vdda vdda sg13_lv_pmos w=18u l=0.3u ng=18
XPCn   yp_n  gp_n vdda vdda sg13_lv_pmos w=6u l=0.3u ng=6
XPDn   do_n  gp_n vdda vdda sg13_lv_pmos w=8u l=0.3u ng=8
XPKDn  outn  vbcp do_n vdda sg13_lv_pmos w=32u l=0.4u ng=32

* ---- NMOS NCA of outp (scaled 1-k: 4/3/1/2 fingers), fed at gn_p by the copy of Iinn; A's cascode 6 fingers ----
XNKAp  gn_p  vbcn dna_p vss sg13_lv_nmos w=6u l=0.6u ng=6
XNAp   dna_p gn_p yn_p  vss sg13_lv_nmos w=4u l=0.3u ng=4
XNBp   yn_p  gn_n vss   vss sg13_lv_nmos w=3u l=0.3u ng=3
XNCp   yn_p  gn_p vss   vss sg13_lv_nmos w=1u l=0.3u ng=1
XNDp   dno_p gn_p vss   vss sg13_lv_nmos w=2u l=0.3u ng=2
* CM device: share k = 0.5 of the branch (k I0 at vcmfb = vbcm); 10u/1u, against the 9u/1u
* replica in core at 0.4 I0 (core says why 9 um); weak inversion for a high gm (~0.16 mS)
XNCMp  dno_p vcmfb vss  vss sg13_lv_nmos w=10u l=1u ng=2
* output cascode over D and the CM device (25 uA): 8 fingers, the density of the A cascode
XNKDp  outp  vbcn dno_p vss sg13_lv_nmos w=8u l=0.6u ng=8

* ---- NMOS NCA of outn, fed at gn_n by the copy of Iinp ----
XNKAn  gn_n  vbcn dna_n vss sg13_lv_nmos w=6u l=0.6u ng=6
XNAn   dna_n gn_n yn_n  vss sg13_lv_nmos w=4u l=0.3u ng=4
XNBn   yn_n  gn_p vss   vss sg13_lv_nmos w=3u l=0.3u ng=3
XNCn   yn_n  gn_n vss   vss sg13_lv_nmos w=1u l=0.3u ng=1
XNDn   dno_n gn_n vss   vss sg13_lv_nmos w=2u l=0.3u ng=2
XNCMn  dno_n vcmfb vss  vss sg13_lv_nmos w=10u l=1u ng=2
XNKDn  outn  vbcn dno_n vss sg13_lv_nmos w=8u l=0.6u ng=8

* ---- power-down: pdb from an inverter; NCA gates clamped off ----
XIpdP  pdb pd vdda vdda sg13_lv_pmos w=0.6u l=0.13u
* XIpdN 0.5u, not 0.3u: the kit's generated cell of a 0.3u device leaves its drain's Metal1
* under the minimum area (drawn core)
XIpdN  pdb pd vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* small clamps: each adds ~1 fF of drain to an NCA gate
XCLpp  gp_p pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XCLpn  gp_n pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XCLnp  gn_p pd  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XCLnn  gn_n pd  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

.ends ota
