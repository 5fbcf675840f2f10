* Three cells' .subckt lines in the kit's form (Liberty pin order, then VDD VSS), for the tests
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
.ends
