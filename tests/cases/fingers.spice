* Written for tests/test_merge_fingers.py: a three-finger PMOS whose middle finger is drawn the
* other way round, a second device on another gate net, a MIM capacitor and a wiring capacitor.
.subckt dut d g s vdda vss
X0 d g s vdda sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X1 s g d vdda sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X2 d g s vdda sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X3 d s vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.3u pre_layout=0
X4 d vss cap_cmim l=9.9u w=9.9u
Cw0 d g 1.5e-15
.ends dut
