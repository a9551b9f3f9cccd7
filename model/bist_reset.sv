// ------------------------------------------------------------------------------
// bist_reset.sv: unknown self-test outputs after power-up and reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_reset;

  // ----------------------------------------------------------------------------
  // Two macros, TEST low and TEST high from power-up
  // ----------------------------------------------------------------------------

  localparam real PERIOD = 10.0;
  localparam real LEAD   = 0.2;
  localparam int  CHECKS = 100;     // clock edges checked after ready

  logic        CLK, EN, WE, PD, test_low, test_high;
  logic [3:0]  ADDR;
  logic [15:0] DIN;
  wire  [15:0] dout_low, dout_high;
  wire         done_low, pass_low, done_high, pass_high;
  real         vdd, vdda, vss;

  sram16x16 dut_low (
      .CLK  (CLK),
      .EN   (EN),
      .WE   (WE),
      .ADDR (ADDR),
      .DIN  (DIN),
      .DOUT (dout_low),
      .PD   (PD),
      .TEST (test_low),
      .DONE (done_low),
      .PASS (pass_low),
      .VDD  (vdd),
      .VDDA (vdda),
      .VSS  (vss)
  );

  sram16x16 dut_high (
      .CLK  (CLK),
      .EN   (EN),
      .WE   (WE),
      .ADDR (ADDR),
      .DIN  (DIN),
      .DOUT (dout_high),
      .PD   (PD),
      .TEST (test_high),
      .DONE (done_high),
      .PASS (pass_high),
      .VDD  (vdd),
      .VDDA (vdda),
      .VSS  (vss)
  );

  // ----------------------------------------------------------------------------
  // Output check
  // ----------------------------------------------------------------------------

  // The self-test logic's own outputs, then DONE and PASS at the pins
  wire [25:0] outputs_low  = {dut_low.bist.EN_O, dut_low.bist.WE_O, dut_low.bist.ADDR_O,
                              dut_low.bist.DIN_O, dut_low.bist.DONE, dut_low.bist.PASS,
                              done_low, pass_low};
  wire [25:0] outputs_high = {dut_high.bist.EN_O, dut_high.bist.WE_O, dut_high.bist.ADDR_O,
                              dut_high.bist.DIN_O, dut_high.bist.DONE, dut_high.bist.PASS,
                              done_high, pass_high};

  int unknown = 0;

  function automatic int unknown_bits(input logic [25:0] value);
    int count;
    count = 0;
    for (int b = 0; b < 26; b++)
      if (value[b] !== 1'b0 && value[b] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input string when);
    int low, high;
    low  = unknown_bits(outputs_low);
    high = unknown_bits(outputs_high);
    if (low > 0)
      $display("UNKNOWN %0.2f ns, %s, TEST low: %b", $realtime, when, outputs_low);
    if (high > 0)
      $display("UNKNOWN %0.2f ns, %s, TEST high: %b", $realtime, when, outputs_high);
    unknown += low + high;
  endtask

  // ----------------------------------------------------------------------------
  // Power-up
  // ----------------------------------------------------------------------------

  initial begin
    {CLK, EN, WE, PD, test_low, test_high} = 6'bxxxxxx;
    ADDR = 4'bxxxx;
    DIN  = 16'hxxxx;
    vdd  = 0.0;
    vdda = 0.0;
    vss  = 0.0;

    #0.5;
    vdd  = 1.2;
    vdda = 1.2;

    #0.5;
    PD        = 1'b1;
    test_low  = 1'b0;
    test_high = 1'b1;

    #1;
    EN   = 1'b0;
    WE   = 1'b0;
    ADDR = 4'd0;
    DIN  = 16'h0000;
  end

  initial begin
    #2 CLK = 1'b0;
    forever begin
      #(PERIOD / 2.0) CLK = 1'b1;
      #(PERIOD / 2.0) CLK = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Reset and checks
  // ----------------------------------------------------------------------------

  initial begin
    #24.5 check("in power-down");
    #0.5 PD = 1'b0;
    wait (dut_low.ready === 1'b1 && dut_high.ready === 1'b1);
    #0.5 check("after ready");
    @(negedge CLK);
    #(PERIOD / 2.0 - LEAD);
    repeat (CHECKS) begin
      check("ahead of a rising edge");
      #(PERIOD);
    end

    if (done_high !== 1'b1 || pass_high !== 1'b1)
      $display("NOTE TEST high from power-up: DONE %b and PASS %b at %0.1f ns",
               done_high, pass_high, $realtime);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin : watchdog
    #5000;
    $fatal(1, "bench time-out at %0.1f ns", $realtime);
  end

endmodule
