/* a synthesised netlist for the tests: three gates, two flops, a tie */
(* top =  1  *)
module wake_seq(clk, pd, rst, ready);
  input clk;
  input pd;
  output rst;
  output ready;
  wire _00_;
  wire _01_;
  wire _05_;
  wire \sync_q[0] ;
  sg13g2_inv_1 _08_ (
    .A(_00_),
    .Y(rst)
  );
  sg13g2_inv_1 _09_ (
    .A(pd),
    .Y(_01_)
  );
  sg13g2_tiehi _11_ (
    .L_HI(_05_)
  );
  sg13g2_dfrbpq_1 \rst$_DFFE_PP1P_  (
    .CLK(clk),
    .D(\sync_q[0] ),
    .Q(_00_),
    .RESET_B(_01_)
  );
  sg13g2_dfrbpq_1 \sync_q[0]$_DFF_PP0_  (
    .CLK(clk),
    .D(_05_),
    .Q(\sync_q[0] ),
    .RESET_B(_01_)
  );
  // sg13g2_nand2_1 commented (
  sg13g2_a21o_1 _10_ (.A1(_00_), .A2(_00_), .B1(_00_), .X(ready));
endmodule
