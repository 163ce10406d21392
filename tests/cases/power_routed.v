module readout_ctrl (clk,
    en,
    code);
 input clk;
 output en;
 input [1:0] code;

 wire _000_;
 wire \state[0] ;
 wire net1;

 sg13g2_nand2_1 _100_ (.A(code[1]),
    .B(code[0]),
    .Y(_000_));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(_000_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_tiehi \state[0]$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_buf_1 output2 (.A(\state[0] ),
    .X(en));
 sg13g2_inv_1 clkload0 (.A(clk));
endmodule
