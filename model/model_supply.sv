// ------------------------------------------------------------------------------
// model_supply.sv: the supply current testbench's schedule on the model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_supply;

  // The schedule of benches/current.sp after 40 ns of power-down, which give
  // the leakage: writes and reads alternate at 50 MHz from t_PDCLK after PD
  // falls, and the current is averaged over the four accesses after the first
  // write and read.
  localparam real PERIOD = 20.0;
  localparam real POWER_DOWN = 40.0;

  logic        clock = 1'b0, enable = 1'b0, write = 1'b0, power_down = 1'b1, test = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [15:0] data = 16'h0000;
  wire  [15:0] dout;
  wire         done, pass;
  real         vdd, vdda, vss;
  real         charge_from, pd_ua, avg_ua;

  sram16x16 dut (
      .CLK (clock), .EN (enable), .WE (write), .ADDR (address), .DIN (data), .DOUT (dout),
      .PD (power_down), .TEST (test), .DONE (done), .PASS (pass),
      .VDD (vdd), .VDDA (vdda), .VSS (vss)
  );

  initial begin
    if (!$value$plusargs("vdd_v=%f", vdd)) $fatal(1, "no +vdd_v");
    if (!$value$plusargs("vdda_v=%f", vdda)) $fatal(1, "no +vdda_v");
    vss = 0.0;
  end

  // power-down
  initial begin
    #10.0 dut.settle_charge();
    charge_from = dut.charge_pc;
    #(POWER_DOWN - 10.0) dut.settle_charge();
    pd_ua = 1e3 * (dut.charge_pc - charge_from) / (POWER_DOWN - 10.0);
    power_down = 1'b0;
  end

  // clock
  initial begin
    #(POWER_DOWN + 11.0) clock = 1'b1;
    forever begin
      #(PERIOD / 2) clock = 1'b0;
      #(PERIOD / 2) clock = 1'b1;
    end
  end

  // accesses: write and read of word 0, then words 1 and 2 with ones and zeros
  task automatic access(input logic is_write, input logic [3:0] word, input logic [15:0] value);
    enable = 1'b1;
    write = is_write;
    address = word;
    data = value;
    #(PERIOD);
  endtask

  initial begin
    #(POWER_DOWN + 1.0);
    access(1'b1, 4'd0, 16'h0F0F);
    access(1'b0, 4'd0, 16'h0000);
    dut.settle_charge();
    charge_from = dut.charge_pc;
    access(1'b1, 4'd1, 16'hFFFF);
    access(1'b0, 4'd1, 16'h0000);
    access(1'b1, 4'd2, 16'h0000);
    access(1'b0, 4'd2, 16'h0000);
    dut.settle_charge();
    avg_ua = 1e3 * (dut.charge_pc - charge_from) / (4.0 * PERIOD);
    enable = 1'b0;
    $display("model i_pd_ua = %0.6f", pd_ua);
    $display("model i_avg_ua = %0.6f", avg_ua);
    $finish;
  end

endmodule
