* the simulated netlist of the routed case: every placed cell with devices, the fill cell left out
.subckt wake_seq clk pd rst ready vddd vss
XFILLER_0_2 vddd vss sg13g2_decap_4
X_08_ net3 _00_ vddd vss sg13g2_inv_1
X_09_ _01_ net1 vddd vss sg13g2_inv_1
X_10_ ready _00_ _00_ _00_ vddd vss sg13g2_a21o_1
Xclkbuf_0_clk clknet_0_clk clk vddd vss sg13g2_buf_2
Xclkload0 nc_clkload0_Y clknet_0_clk vddd vss sg13g2_inv_1
Xhold5 net4 sync_q_0_ vddd vss sg13g2_dlygate4sd3_1
Xinput2 net1 pd vddd vss sg13g2_buf_1
Xoutput4 rst net3 vddd vss sg13g2_buf_1
Xrst__DFFE_PP1P_ _00_ clknet_0_clk net4 _01_ vddd vss sg13g2_dfrbpq_1
Xsync_q_0___DFF_PP0_ sync_q_0_ clknet_0_clk net
+ _01_ vddd vss sg13g2_dfrbpq_1
Xsync_q_0___DFF_PP0__1 net vddd vss sg13g2_tiehi
.ends wake_seq
