// ------------------------------------------------------------------------------
// sram_bist.sv: MATS+ self-test logic of the sram16x16 macro
// ------------------------------------------------------------------------------

module sram_bist (
    input  logic        CLK,
    input  logic        TEST,
    input  logic        RSTB,
    input  logic        EN_I,
    input  logic        WE_I,
    input  logic [3:0]  ADDR_I,
    input  logic [15:0] DIN_I,
    input  logic [15:0] DOUT,
    output logic        EN_O,
    output logic        WE_O,
    output logic [3:0]  ADDR_O,
    output logic [15:0] DIN_O,
    output logic        DONE,
    output logic        PASS
);

  // ----------------------------------------------------------------------------
  // Clock gate and test synchroniser
  // ----------------------------------------------------------------------------

  logic       gated_clock;
  logic       arm_b;
  logic [1:0] test_sync;
  logic       run;

  sg13g2_lgcp_1 clock_gate (
      .GCLK (gated_clock),
      .CLK  (CLK),
      .GATE (TEST)
  );

  assign arm_b = TEST & RSTB;

  always_ff @(posedge gated_clock or negedge arm_b)
    if (!arm_b) test_sync <= 2'b00;
    else        test_sync <= {test_sync[0], 1'b1};

  // Every march register is reset by the synchroniser output, so the march
  // leaves reset just after a clock edge and starts at word 0. That output
  // also selects the 22 port multiplexers: a fanout of 38 cells, which a
  // minimum flip-flop ramps in about a nanosecond, through the reset thresholds
  // of eight registers. A kit buffer drives it.
  sg13g2_buf_4 run_buffer (
      .X (run),
      .A (test_sync[1])
  );

  // ----------------------------------------------------------------------------
  // March sequencer
  // ----------------------------------------------------------------------------

  // Gray order, so DONE is decoded without a glitch. The attribute keeps
  // synthesis from recoding it.
  typedef enum logic [1:0] {
    FILL    = 2'b00,
    ASCEND  = 2'b01,
    DESCEND = 2'b11,
    FINISH  = 2'b10
  } element_t;

  (* fsm_encoding = "none" *)
  element_t   element;
  logic [3:0] address;
  logic       write_phase;
  logic       advance;

  assign advance = (element == FILL) | write_phase;

  always_ff @(posedge gated_clock or negedge run)
    if (!run) begin
      element     <= FILL;
      address     <= 4'd0;
      write_phase <= 1'b0;
    end else if (element != FINISH) begin
      if (element != FILL) write_phase <= ~write_phase;
      if (advance) begin
        address <= address + 4'd1;
        if (&address)
          case (element)
            FILL:    element <= ASCEND;
            ASCEND:  element <= DESCEND;
            default: element <= FINISH;
          endcase
      end
    end

  // ----------------------------------------------------------------------------
  // Operation decode
  // ----------------------------------------------------------------------------

  // FINISH shares the direction decode of DESCEND because EN_O is low there.
  logic       test_enable;
  logic       test_write;
  logic       test_data;
  logic       descending;
  logic [3:0] test_address;

  assign test_enable  = element != FINISH;
  assign test_write   = advance;
  assign test_data    = element == ASCEND;
  assign descending   = element[1];
  assign test_address = address ^ {4{descending}};

  // ----------------------------------------------------------------------------
  // Read compare
  // ----------------------------------------------------------------------------

  // The core samples an operation one edge after launch and its read data is
  // compared on the edge after that. A read never advances the address or the
  // element, and write_phase is set exactly in the cycle after a read, so it
  // marks the cycle whose closing edge takes the read data, and the element
  // still gives the expected value.
  logic mismatch;
  logic fail;

  assign mismatch = descending ? ~&DOUT : |DOUT;

  always_ff @(posedge gated_clock or negedge run)
    if (!run)                         fail <= 1'b0;
    else if (write_phase & mismatch) fail <= 1'b1;

  // ----------------------------------------------------------------------------
  // Port multiplexer and status
  // ----------------------------------------------------------------------------

  assign EN_O   = run ? test_enable     : EN_I;
  assign WE_O   = run ? test_write      : WE_I;
  assign ADDR_O = run ? test_address    : ADDR_I;
  assign DIN_O  = run ? {16{test_data}} : DIN_I;

  assign DONE = element == FINISH;
  assign PASS = run & ~fail;

endmodule
