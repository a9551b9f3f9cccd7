// ------------------------------------------------------------------------------
// unknown_constant.v: output tied to an unknown constant
// ------------------------------------------------------------------------------

module unknown_constant(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  assign Y = 1'bx;
endmodule
