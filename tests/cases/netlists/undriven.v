// ------------------------------------------------------------------------------
// undriven.v: cell input on a net nothing drives
// ------------------------------------------------------------------------------

module undriven(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  wire _0_;
  sg13g2_nand2_1 _1_ (.A(A), .B(_0_), .Y(Y));
endmodule
