* one block's own extraction: 3 fF on port y, 1 fF from z to ground, 0.5 fF from a to ground
.subckt blk a y z vss
X0 y a vss vss sg13_lv_nmos w=1u l=1u
C0 y vss 3f
C1 z vss 1f
C2 a vss 0.25f
.ends blk
