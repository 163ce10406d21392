module readout_ctrl (clk,
    comp,
    en,
    code);
 input clk;
 input comp;
 output en;
 input [1:0] code;

 wire net1;
 wire net2;
 wire state;

 sg13g2_buf_1 input1 (.A(comp),
    .X(net1));
 sg13g2_buf_1 input2 (.A(code[0]),
    .X(net2));
 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.CLK(clk),
    .D(net1),
    .RESET_B(comp),
    .Q(state));
 sg13g2_dfrbpq_1 \enable$_DFF_PN0_  (.CLK(clk),
    .D(state),
    .RESET_B(comp),
    .Q(en));
endmodule
