* Cells in the kit's form (Liberty pin order, then VDD VSS), one device line each; the fill cells
* hold none, as the kit's do
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
XN0 X A1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_dlygate4sd3_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=420.00n l=500.00n ng=1
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u ng=1
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
