// ------------------------------------------------------------------------------
// garbled.v: netlist cut off inside an instance
// ------------------------------------------------------------------------------

module garbled(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  sg13g2_inv_1 _0_ (.A(A), .Y(Y)
  ;;
endmodule
