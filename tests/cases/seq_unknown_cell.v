// ============================================================================
// seq_unknown_cell.v  gate netlist with a cell missing from the kit
// ============================================================================

module seq_unknown_cell(a, y);
  input a;
  output y;
  sg13g2_inv_3 _1_ (.A(a), .Y(y));
endmodule
