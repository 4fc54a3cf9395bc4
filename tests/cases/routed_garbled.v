module toggle (ready,
    clk,
    en);
 output ready;
 input clk;
 input en;

 wire _00_;
 wire \count[0] ;
 wire clknet_0_clk;
 wire net1;
 wire net2;
 wire net3;
 wire net4;

 sg13g2_inv_1 _04_ (.Y(_00_),
    .A(\count[0] ));
 sg13g2_and2_1 _05_ (.A(\count[0] ),
    .B(net2),
    .X(net4));
 sg13g2_tiehi _06_ (.L_HI(net2));
 sg13g2_antennanp ANTENNA_1 (.A(clk));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(net1),
