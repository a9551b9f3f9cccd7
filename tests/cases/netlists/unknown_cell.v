// ------------------------------------------------------------------------------
// unknown_cell.v: instance of a cell the kit lacks
// ------------------------------------------------------------------------------

module unknown_cell(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sg13g2_inv_3 _0_ (.A(A), .Y(Y));
endmodule
