// ------------------------------------------------------------------------------
// bist_bench.sv: self-checking testbench of the MATS+ self-test logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module bist_bench;

  // ----------------------------------------------------------------------------
  // Macro and pins
  // ----------------------------------------------------------------------------

  localparam real PERIOD      = 10.0;
  localparam real LEAD        = 0.2;     // capture ahead of each rising edge
  localparam int  OPERATIONS  = 80;
  localparam int  MARCH_LIMIT = 120;     // cycles from TEST rising to DONE

  logic        CLK, EN, WE, PD, TEST;
  logic [3:0]  ADDR;
  logic [15:0] DIN;
  wire  [15:0] DOUT;
  wire         DONE, PASS;
  real         vdd, vdda, vss;

  sram16x16 dut (
      .CLK  (CLK),
      .EN   (EN),
      .WE   (WE),
      .ADDR (ADDR),
      .DIN  (DIN),
      .DOUT (DOUT),
      .PD   (PD),
      .TEST (TEST),
      .DONE (DONE),
      .PASS (PASS),
      .VDD  (vdd),
      .VDDA (vdda),
      .VSS  (vss)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.2f ns: %s", $realtime, message);
  endtask

  // ----------------------------------------------------------------------------
  // Clock and capture
  // ----------------------------------------------------------------------------

  // The core's side of the multiplexer is captured LEAD ahead of every rising
  // edge, where it holds what the core's registers take on that edge. On the
  // edge itself it already moves toward the next operation.
  logic        core_enable, core_write;
  logic [3:0]  core_address;
  logic [15:0] core_data;
  event        captured;

  initial begin
    CLK = 1'bx;
    #1 CLK = 1'b0;
    #(PERIOD - 1.0 - LEAD);
    forever begin
      core_enable  = dut.en_core;
      core_write   = dut.we_core;
      core_address = dut.addr_core;
      core_data    = dut.din_core;
      check_edge();
      -> captured;
      #(LEAD) CLK = 1'b1;
      #(PERIOD / 2.0) CLK = 1'b0;
      #(PERIOD / 2.0 - LEAD);
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(captured);
  endtask

  // Port inputs change 0.5 ns after a falling edge
  task automatic at_falling_edge;
    @(negedge CLK);
    #0.5;
  endtask

  // ----------------------------------------------------------------------------
  // Expected march
  // ----------------------------------------------------------------------------

  // {any(w0); up(r0, w1); down(r1, w0)}. For a write, value is the data
  // written, for a read the data expected back.
  task automatic expected_operation(input int index, output logic write,
                                    output logic [3:0] address, output logic [15:0] value);
    int step;
    if (index < 16) begin
      write   = 1'b1;
      address = index;
      value   = 16'h0000;
    end else if (index < 48) begin
      step    = index - 16;
      write   = step % 2;
      address = step / 2;
      value   = write ? 16'hffff : 16'h0000;
    end else begin
      step    = index - 48;
      write   = step % 2;
      address = 15 - step / 2;
      value   = write ? 16'h0000 : 16'hffff;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Operation monitor
  // ----------------------------------------------------------------------------

  string       label;
  bit          monitoring   = 0;
  bit          memory_good  = 1;
  int          operations   = 0;
  bit          read_pending = 0;
  logic [15:0] read_expected;
  bit          pass_fell    = 0;
  bit          quiet        = 0;     // expects no operation at all

  task automatic arm(input string name, input bit good);
    label        = name;
    memory_good  = good;
    operations   = 0;
    read_pending = 0;
    pass_fell    = 0;
    monitoring   = 1;
  endtask

  task automatic check_edge;
    logic        write;
    logic [3:0]  address;
    logic [15:0] value;
    int          issued;

    if (core_enable === 1'b1 && (dut.ready !== 1'b1 || dut.clock_allowed !== 1'b1))
      fail($sformatf("%s: the core is enabled before t_PDCLK or while not ready", label));
    if (dut.ready === 1'b1 && core_enable !== 1'b0 && core_enable !== 1'b1)
      fail($sformatf("%s: core enable is %b", label, core_enable));
    if (quiet && core_enable === 1'b1)
      fail($sformatf("%s: access to word %0d while none may start", label, core_address));
    if (PD === 1'b1 && (DONE !== 1'b0 || PASS !== 1'b0))
      fail($sformatf("%s: DONE %b and PASS %b in power-down", label, DONE, PASS));
    if (!monitoring) return;

    issued = operations;

    // read data of the last operation, taken by the compare on this edge
    if (read_pending && memory_good && DOUT !== read_expected)
      fail($sformatf("%s: operation %0d read %h, expected %h", label, issued, DOUT, read_expected));
    read_pending = 0;

    if (core_enable === 1'b1) begin
      if (issued >= OPERATIONS) begin
        fail($sformatf("%s: operation %0d after the last one (WE %b, word %0d)",
                       label, issued + 1, core_write, core_address));
      end else begin
        expected_operation(issued, write, address, value);
        if (core_write !== write || core_address !== address || (write && core_data !== value))
          fail($sformatf("%s: operation %0d is WE %b word %0d data %h, expected WE %b word %0d data %h",
                         label, issued + 1, core_write, core_address, core_data, write, address, value));
        if (!write) begin
          read_pending  = 1;
          read_expected = value;
        end
      end
      operations++;
    end

    if (DONE !== (issued == OPERATIONS))
      fail($sformatf("%s: DONE is %b after %0d operations", label, DONE, issued));

    if (issued > 0 || core_enable === 1'b1) begin
      if (memory_good && PASS !== 1'b1)
        fail($sformatf("%s: PASS is %b after %0d operations of a good memory", label, PASS, issued));
      if (pass_fell && PASS !== 1'b0)
        fail($sformatf("%s: PASS is %b after it fell", label, PASS));
      if (PASS === 1'b0) pass_fell = 1;
    end
  endtask

  // Waits for DONE, then checks that nothing follows and that PASS is as expected
  task automatic finish_march;
    int waited;
    waited = 0;
    while (!(operations == OPERATIONS && DONE === 1'b1)) begin
      if (waited == MARCH_LIMIT)
        $fatal(1, "%s: DONE did not rise within %0d cycles (%0d operations)", label, MARCH_LIMIT, operations);
      cycles(1);
      waited++;
    end
    cycles(4);
    if (operations != OPERATIONS)
      fail($sformatf("%s: %0d operations, expected %0d", label, operations, OPERATIONS));
    if (DONE !== 1'b1)
      fail($sformatf("%s: DONE is %b at the end", label, DONE));
    if (memory_good && PASS !== 1'b1)
      fail($sformatf("%s: PASS is %b at the end for a good memory", label, PASS));
    if (!memory_good && PASS !== 1'b0)
      fail($sformatf("%s: PASS is %b at the end for a faulty memory", label, PASS));
    monitoring = 0;
  endtask

  task automatic end_test;
    at_falling_edge();
    TEST = 1'b0;
    cycles(1);
    if (DONE !== 1'b0 || PASS !== 1'b0)
      fail($sformatf("%s: DONE %b and PASS %b with TEST low", label, DONE, PASS));
    cycles(2);
  endtask

  // ----------------------------------------------------------------------------
  // Memory faults
  // ----------------------------------------------------------------------------

  // The faults act at falling edges, between the model's writes and reads,
  // which both happen at rising edges.
  bit         stuck_on    = 0;
  int         stuck_word, stuck_bit;
  logic       stuck_value;
  bit         coupling_on = 0;
  int         aggressor, victim, victim_bit;
  bit         aggressor_written = 0;

  always @(captured)
    aggressor_written = coupling_on && core_enable === 1'b1 && core_write === 1'b1 &&
                        core_address === aggressor;

  always @(negedge CLK) begin
    if (stuck_on) dut.memory[stuck_word][stuck_bit] = stuck_value;
    if (aggressor_written) begin
      dut.memory[victim][victim_bit] = ~dut.memory[victim][victim_bit];
      aggressor_written = 0;
    end
  end

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  task automatic power_down(input real length);
    at_falling_edge();
    PD = 1'b1;
    #1;
    if (DONE !== 1'b0 || PASS !== 1'b0)
      fail($sformatf("%s: DONE %b and PASS %b just after PD rose", label, DONE, PASS));
    quiet = 1;
    #(length);
  endtask

  task automatic wake;
    PD = 1'b0;
    #(dut.t_pd_clock_ns);
    quiet = 0;
  endtask

  task automatic port_write(input logic [3:0] address, input logic [15:0] data);
    at_falling_edge();
    EN   = 1'b1;
    WE   = 1'b1;
    ADDR = address;
    DIN  = data;
    @(captured);
    if (core_enable !== 1'b1 || core_write !== 1'b1 || core_address !== address || core_data !== data)
      fail($sformatf("%s: write of %h to word %0d reaches the core as EN %b WE %b word %0d data %h",
                     label, data, address, core_enable, core_write, core_address, core_data));
    at_falling_edge();
    EN = 1'b0;
  endtask

  task automatic port_read(input logic [3:0] address, input logic [15:0] expected);
    at_falling_edge();
    EN   = 1'b1;
    WE   = 1'b0;
    ADDR = address;
    DIN  = ~expected;
    @(captured);
    if (core_enable !== 1'b1 || core_write !== 1'b0 || core_address !== address)
      fail($sformatf("%s: read of word %0d reaches the core as EN %b WE %b word %0d",
                     label, address, core_enable, core_write, core_address));
    at_falling_edge();
    EN = 1'b0;
    @(captured);
    if (DOUT !== expected)
      fail($sformatf("%s: word %0d reads %h, expected %h", label, address, DOUT, expected));
    if (DONE !== 1'b0 || PASS !== 1'b0)
      fail($sformatf("%s: DONE %b and PASS %b with TEST low", label, DONE, PASS));
  endtask

  task automatic march_at_phase(input int phase);
    real offset;
    offset = phase * PERIOD / 10.0;
    arm($sformatf("TEST at %0.1f ns after the rising edge", offset), 1);
    @(posedge CLK);
    #(offset);
    TEST = 1'b1;
    finish_march();
    end_test();
  endtask

  task automatic march_with_faults(input string name);
    arm(name, 0);
    at_falling_edge();
    TEST = 1'b1;
    finish_march();
    end_test();
    stuck_on    = 0;
    coupling_on = 0;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin : steps
    {EN, WE, PD, TEST} = 4'bxxxx;
    ADDR = 4'bxxxx;
    DIN  = 16'hxxxx;
    vdd  = 0.0;
    vdda = 0.0;
    vss  = 0.0;

    // power-up in power-down
    #1;
    vdd  = 1.2;
    vdda = 1.2;
    PD   = 1'b1;
    TEST = 1'b0;
    EN   = 1'b0;
    WE   = 1'b0;
    ADDR = 4'd0;
    DIN  = 16'h0000;
    label = "power-up";
    quiet = 1;
    #24;
    wake();
    cycles(2);

    // external port with TEST low
    label = "port";
    port_write(4'd5, 16'ha5c3);
    port_write(4'd10, 16'h3c5a);
    port_read(4'd5, 16'ha5c3);
    port_read(4'd10, 16'h3c5a);
    if (dut.memory[5] !== 16'ha5c3 || dut.memory[10] !== 16'h3c5a)
      fail($sformatf("port: words 5 and 10 hold %h and %h", dut.memory[5], dut.memory[10]));
    cycles(2);

    // TEST at ten phases of CLK
    for (int phase = 0; phase < 10; phase++)
      march_at_phase(phase);

    // power-down in the middle of the march
    arm("PD during the march", 1);
    at_falling_edge();
    TEST = 1'b1;
    wait (operations == 30);
    monitoring = 0;
    power_down(40.0);
    arm("march after a wake in the middle of the march", 1);
    wake();
    finish_march();

    // power-down after DONE with TEST still high
    label = "PD after DONE";
    power_down(40.0);
    arm("march after a wake from DONE", 1);
    wake();
    finish_march();
    end_test();

    // TEST raised in power-down
    label = "TEST raised in power-down";
    power_down(20.0);
    TEST = 1'b1;
    #20;
    arm("march after a wake with TEST high", 1);
    wake();
    finish_march();
    end_test();

    // stuck-at bits
    stuck_word  = 4;
    stuck_bit   = 12;
    stuck_value = 1'b1;
    stuck_on    = 1;
    march_with_faults("bit 12 of word 4 stuck at 1");

    stuck_word  = 9;
    stuck_bit   = 3;
    stuck_value = 1'b0;
    stuck_on    = 1;
    march_with_faults("bit 3 of word 9 stuck at 0");

    // coupling, aggressor below and above its victim
    aggressor   = 6;
    victim      = 11;
    victim_bit  = 7;
    coupling_on = 1;
    march_with_faults("a write to word 6 inverts bit 7 of word 11");

    aggressor   = 13;
    victim      = 2;
    victim_bit  = 0;
    coupling_on = 1;
    march_with_faults("a write to word 13 inverts bit 0 of word 2");

    // good memory again
    march_at_phase(3);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin : watchdog
    #100000;
    $fatal(1, "bench time-out at %0.1f ns", $realtime);
  end

endmodule
