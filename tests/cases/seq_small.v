// ============================================================================
// seq_small.v  gate netlist with aliases, constants and a bus
// ============================================================================

module seq_small(clk, rst_n, \data[0] , q, spare, zero);
  input clk;
  input rst_n;
  input \data[0] ;
  output [1:0] q;
  output spare;
  output zero;
  wire [1:0] state;
  wire next;
  wire tie;
  wire alias;

  /* toggle */
  sg13g2_inv_1 _1_ (
    .A(state[0]),
    .Y(next)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(next),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  sg13g2_nand2b_1 _3_ (.A_N(\data[0] ), .B(alias), .Y(state[1]));
  sg13g2_tiehi _4_ (.L_HI(tie));

  assign alias = tie;
  assign q = state;
  assign spare = state[1];
  assign zero = 1'b0;
endmodule
