module wake_seq (clk, pd, rst, ready);
 input clk;
 input pd;
 output rst;
 output ready;
 wire _00_;
 wire _01_;
 wire net;
 wire net1;
 wire net3;
 wire clknet_0_clk;

 sg13g2_inv_1 _08_ (.Y(net3),
    .A(_00_));
 sg13g2_inv_1 _09_ (.Y(_01_),
    .A(net1));
 sg13g2_a21o_1 _10_ (.A1(_00_), .A2(_00_), .B1(_00_), .X(ready));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_dfrbpq_1 \rst$_DFFE_PP1P_  (.RESET_B(_01_),
    .D(net4),
    .Q(_00_),
    .CLK(clknet_0_clk));
 sg13g2_dlygate4sd3_1 hold5 (.A(\sync_q[0] ),
    .X(net4));
 sg13g2_buf_1 input2 (.A(pd),
    .X(net1));
 sg13g2_buf_1 output4 (.A(net3),
    .X(rst));
 sg13g2_dfrbpq_1 \sync_q[0]$_DFF_PP0_  (.RESET_B(_01_),
    .D(net),
    .Q(\sync_q[0] ),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \sync_q[0]$_DFF_PP0__1  (.L_HI(net));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_2 ();
endmodule
