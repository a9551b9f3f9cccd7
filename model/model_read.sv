// ------------------------------------------------------------------------------
// model_read.sv: the read testbench's schedule on the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_read;

  // Same schedule as benches/read.sp: PD falls at 1.05 ns, CLK rises at 2.05 ns
  // and every 10 ns after, word 15 (zeros) is read at 12 ns, word 0 (ones) at
  // 22 ns and word 15 again at 32 ns. Times are at half swing.
  logic        clock = 1'b0, enable = 1'b0, write = 1'b0, power_down = 1'b1, test = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [15:0] data = 16'h0000;
  wire  [15:0] dout;
  wire         done, pass;
  real         vdd, vdda, vss;

  sram16x16 dut (
      .CLK (clock), .EN (enable), .WE (write), .ADDR (address), .DIN (data), .DOUT (dout),
      .PD (power_down), .TEST (test), .DONE (done), .PASS (pass),
      .VDD (vdd), .VDDA (vdda), .VSS (vss)
  );

  realtime edge_time, rise_last, fall_last;
  int      errors;

  initial begin
    if (!$value$plusargs("vdd_v=%f", vdd)) $fatal(1, "no +vdd_v");
    if (!$value$plusargs("vdda_v=%f", vdda)) $fatal(1, "no +vdda_v");
    vss = 0.0;
  end

  // stored words
  initial begin
    #0.01;
    for (int w = 0; w < 16; w++) dut.memory[w] = (w == 0) ? 16'hFFFF : (w == 15 ? 16'h0000 : 16'hA5A5 ^ w);
  end

  always begin
    #2.05 clock = 1'b1;
    forever begin
      #5.0 clock = 1'b0;
      #5.0 clock = 1'b1;
    end
  end

  initial begin
    #1.05 power_down = 1'b0;
    #6.0  enable = 1'b1; address = 4'd15;
    #10.0 address = 4'd0;
    #10.0 address = 4'd15;
    #10.0 enable = 1'b0; address = 4'd0;
  end

  // last DOUT edge after each read's clock edge
  always @(posedge clock) edge_time = $realtime;
  always @(dout) begin
    if (edge_time > 21.0 && edge_time < 23.0) rise_last = $realtime - edge_time;
    if (edge_time > 31.0 && edge_time < 33.0) fall_last = $realtime - edge_time;
  end

  initial begin
    errors = 0;
    rise_last = -1.0;
    fall_last = -1.0;
    #21.9  if (dout !== 16'h0000) errors += 16;
    #10.0  if (dout !== 16'hFFFF) errors += 16;
    #10.0  if (dout !== 16'h0000) errors += 16;
    if (rise_last < 0.0 || fall_last < 0.0) $fatal(1, "a read gave no DOUT edge");
    $display("model t_access_ns = %0.6f", (rise_last > fall_last) ? rise_last : fall_last);
    $display("model t_bitline_ns = %0.6f", dut.t_bitline_ns);
    $display("model split_mv = %0.6f", dut.split_mv);
    $display("model read_errors = %0d", errors);
    $finish;
  end

endmodule
