// ------------------------------------------------------------------------------
// unknown_pin.v: kit cell with a pin it lacks
// ------------------------------------------------------------------------------

module unknown_pin(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sg13g2_inv_1 _0_ (.A(A), .B(A), .Y(Y));
endmodule
