* the macro flat: wiring inside the blocks and on the top's nets a and b
.subckt integrator in out vss
X0 a in vss vss sg13_lv_nmos w=1u l=1u
X1 out a vss vss sg13_lv_nmos w=1u l=1u
C0 a vss 12f
C1 a b 2f
C2 b vss 5.5f
C3 xone_n vss 1f
C4 in vss 0.5f
.ends integrator
