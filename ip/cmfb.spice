* cmfb: switched-capacitor common-mode feedback of the first integrator's OTA, IHP SG13G2
* Sense caps Cc (0.12 pF, cap_cmim) from each output to vcmfb: vcmfb = vbcm + (Vocm - vcmo) once
* Cc holds vcmo - vbcm. Refresh caps Cr (0.15 pF >= Cc; Cc + Cr = 0.27 pF <= 0.3 pF a side) are
* charged to (vcmo, vbcm) in c1 and put across Cc in c2, so each refresh leaves Cc/(Cc+Cr) = 0.44
* of an error on Cc.
* rst = 1: an NMOS ties vcmfb to vbcm while the integrator's reset ties hold the outputs at vcmo,
* so Cc is re-precharged to vcmo - vbcm within ns however long PD was.
* Switches: on the output side (vcmo 0.6 V, outputs 0.45-0.75 V) TGs with L = 0.3 um (Vth ~0.45 V
* at ss_cold), so an NMOS and a PMOS are on at 1.08 V: 1u/3u (Ron < 30 kohm at ss_cold, 4.5 ns
* with 0.15 pF, against ~120 ns phases). On the vbcm side (vbcm, vcmfb ~0.25-0.35 V) NMOS alone,
* 1u/0.3u (Vgs >= 0.7 V): a PMOS there has no gate drive (Vsg < |Vth|) and only adds the
* feedthrough of its gate, which held the output common mode 6 mV low (docs/failures.md).
* The rst tie likewise: NMOS 2u/0.3u.
* Caps: bottom plate (MINUS) on the low-impedance side (outputs, the vcmo side of Cr), top plate on
* vcmfb and on the vbcm side of Cr, so the bottom-plate parasitic loads no high-impedance node.
* c1/c2 (and complements) on VDDD levels from the clock generator (VDDD = VDDA at every corner).
.subckt cmfb outp outn vcmfb vcmo vbcm c1 c1b c2 c2b rst vdda vss

* ---- sense caps: 8.8 um square, 1.5 fF/um2 + 40 aF/um: 0.118 pF ----
XCcp  vcmfb outp cap_cmim w=8.8u l=8.8u
XCcn  vcmfb outn cap_cmim w=8.8u l=8.8u

* ---- refresh caps: 9.9 um square: 0.149 pF ----
XCrp  brp arp cap_cmim w=9.9u l=9.9u
XCrn  brn arn cap_cmim w=9.9u l=9.9u

* ---- c1: Cr to (vcmo, vbcm) ----
XN1ap arp c1  vcmo vss  sg13_lv_nmos w=1u l=0.3u
XP1ap arp c1b vcmo vdda sg13_lv_pmos w=3u l=0.3u
XN1bp brp c1  vbcm vss  sg13_lv_nmos w=1u l=0.3u
XN1an arn c1  vcmo vss  sg13_lv_nmos w=1u l=0.3u
XP1an arn c1b vcmo vdda sg13_lv_pmos w=3u l=0.3u
XN1bn brn c1  vbcm vss  sg13_lv_nmos w=1u l=0.3u

* ---- c2: Cr across Cc (output side to the output, vbcm side to vcmfb) ----
XN2ap arp c2  outp vss  sg13_lv_nmos w=1u l=0.3u
XP2ap arp c2b outp vdda sg13_lv_pmos w=3u l=0.3u
XN2bp brp c2  vcmfb vss sg13_lv_nmos w=1u l=0.3u
XN2an arn c2  outn vss  sg13_lv_nmos w=1u l=0.3u
XP2an arn c2b outn vdda sg13_lv_pmos w=3u l=0.3u
XN2bn brn c2  vcmfb vss sg13_lv_nmos w=1u l=0.3u

* ---- c2 dummies on vcmfb: take back the charge that XN2bp/XN2bn leave there as c2 opens ----
* 0.2u rather than half the switch, because their gate wiring couples c2b to vcmfb by 1.2 fF more
* than the switches' couples c2; 0.2u centres the sampling-phase output CM over the corners.
XN2dp vcmfb c2b vcmfb vss sg13_lv_nmos w=0.2u l=0.3u
XN2dn vcmfb c2b vcmfb vss sg13_lv_nmos w=0.2u l=0.3u

* ---- rst: vcmfb tied to vbcm ----
XNrs  vcmfb rst  vbcm vss  sg13_lv_nmos w=2u l=0.3u

.ends cmfb
