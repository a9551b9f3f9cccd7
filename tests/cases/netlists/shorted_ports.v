// ------------------------------------------------------------------------------
// shorted_ports.v: output port assigned straight from an input
// ------------------------------------------------------------------------------

module shorted_ports(A, Y);
  input A;
  wire A;
  output Y;
  wire Y;
  assign Y = A;
endmodule
