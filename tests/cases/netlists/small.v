// ------------------------------------------------------------------------------
// small.v: mapped netlist case for verilog_to_spice
// ------------------------------------------------------------------------------

module small(CLK, RSTB, D, Q, NQ, ZERO);
  input CLK;
  wire CLK;
  input RSTB;
  wire RSTB;
  input [1:0] D;
  wire [1:0] D;
  output [1:0] Q;
  wire [1:0] Q;
  output NQ;
  wire NQ;
  output ZERO;
  wire ZERO;
  wire _0_;
  wire \state[1] ;
  wire [1:0] bus;
  wire \$abc$7$new_n4_ ;

  /* flops */
  sg13g2_dfrbpq_1 \flop$0 (
    .CLK(CLK),
    .D(D[0]),
    .Q(bus[0]),
    .RESET_B(RSTB)
  );
  sg13g2_dfrbp_1 _1_ (
    .CLK(CLK),
    .D(D[1]),
    .Q(\state[1] ),
    .Q_N(),
    .RESET_B(_0_)
  );

  sg13g2_inv_1 _2_ (.A(bus[0]), .Y(\$abc$7$new_n4_ ));
  sg13g2_buf_1 _3_ (.A(\$abc$7$new_n4_ ), .X(NQ));
  assign _0_ = 1'b1;
  assign bus[1] = \state[1] ;
  assign Q = bus;
  assign ZERO = 1'h0;
endmodule
