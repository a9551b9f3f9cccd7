// ------------------------------------------------------------------------------
// sram16x16.sv: real-number model of the 16x16 10T SRAM macro
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sram16x16 (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    input  logic        PD,
    input  logic        TEST,
    output logic        DONE,
    output logic        PASS,
    input  real         VDD,
    input  real         VDDA,
    input  real         VSS
);

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  // The model bench sets every timing parameter from its block simulations of
  // the same corner (+name=value).
  real t_clock_wordline_ns;   // CLK to the read wordline at half VDDP
  real t_wordline_rise_ns;    // read wordline, 10% to 90%
  real c_bitline_ff;          // bitline with its column loads
  real c_replica_ff;          // replica bitline
  real v_trip_v;              // replica bitline at the detector trip
  real t_detector_ns;         // detector trip to SAE at half VDDP
  real t_replica_edge_ns;     // decoder skew of the replica wordline, RWL to RWLR
  real i_cell_ua [0:8];       // read stack current at bitline voltages v_cell_v
  real v_cell_v [0:8];
  real sense_split_mv [0:5];  // sense amplifier delay table
  real t_sense_ns [0:5];
  real v_offset_mv;           // sense amplifier offset that the split must exceed
  real t_output_rise_ns;      // SETB falling to DOUT at 90% of VDD
  real t_output_fall_ns;      // RSTB falling to DOUT at 10% of VDD
  real t_ready_ns;            // PD falling to the periphery's ready
  real t_pd_clock_ns;         // PD falling to the first clock edge that may carry EN
  real v_retention_v;         // lowest VDDA that keeps the data in power-down
  real i_leakage_ua;          // power-down, settled
  real i_idle_ua;             // powered, clock stopped
  real q_read_pc;             // charge of a read cycle above the idle current
  real q_write_pc;            // charge of a write cycle above the idle current
  real q_clock_pc;            // charge of a clock cycle with EN low above the idle current

  // ----------------------------------------------------------------------------
  // Read access
  // ----------------------------------------------------------------------------
  //   t_access = t_clock_wordline + t_bitline + t_sense(split) + t_output
  //   t_bitline = t_replica_edge + t_wordline_rise / 2
  //             + integral from v_trip to VDDA of c_replica dV / (2 i_cell(V))
  //             + t_detector
  //   split     = integral over t_bitline of i_cell(v_bl) / c_bitline dt
  // The replica's two read stacks discharge its bitline at twice a cell's rate,
  // so the split that SAE sees follows from the same cell current.

  function automatic real cell_current_ua(input real v_bitline);
    int k;
    if (v_bitline >= v_cell_v[0]) return i_cell_ua[0];
    for (k = 1; k < 9; k++)
      if (v_bitline >= v_cell_v[k])
        return i_cell_ua[k] + (i_cell_ua[k-1] - i_cell_ua[k]) *
               (v_bitline - v_cell_v[k]) / (v_cell_v[k-1] - v_cell_v[k]);
    return i_cell_ua[8];
  endfunction

  function automatic real sense_delay_ns(input real split_mv);
    int k;
    real x;
    if (split_mv <= sense_split_mv[0]) return t_sense_ns[0];
    for (k = 1; k < 6; k++)
      if (split_mv <= sense_split_mv[k]) begin
        x = $ln(split_mv / sense_split_mv[k-1]) / $ln(sense_split_mv[k] / sense_split_mv[k-1]);
        return t_sense_ns[k-1] + x * (t_sense_ns[k] - t_sense_ns[k-1]);
      end
    return t_sense_ns[5];
  endfunction

  // Bitline voltages of the access in progress
  real v_replica, v_bitline, t_bitline_ns, split_mv, t_access_ns;

  // fF * V / uA gives ns
  task automatic develop_bitlines;
    real dt, t, v_rep, v_bl, i_rep;
    dt    = 0.001;
    v_rep = VDDA;
    v_bl  = VDDA;
    t     = 0.0;
    while (v_rep > v_trip_v && t < 20.0) begin
      i_rep = 2.0 * cell_current_ua(v_rep);
      v_rep = v_rep - i_rep * dt / c_replica_ff;
      v_bl  = v_bl - cell_current_ua(v_bl) * dt / c_bitline_ff;
      t     = t + dt;
    end
    t = t + t_detector_ns;
    v_bl = v_bl - cell_current_ua(v_bl) * t_detector_ns / c_bitline_ff;
    v_replica    = v_rep;
    v_bitline    = v_bl;
    t_bitline_ns = t_replica_edge_ns + t_wordline_rise_ns / 2.0 + t;
    split_mv     = 1000.0 * (VDDA - v_bl);
  endtask

  // Rising and falling outputs take their own output delay
  real t_access_rise_ns, t_access_fall_ns;

  task automatic access_time;
    real t_common;
    develop_bitlines();
    t_common         = t_clock_wordline_ns + t_bitline_ns + sense_delay_ns(split_mv);
    t_access_rise_ns = t_common + t_output_rise_ns;
    t_access_fall_ns = t_common + t_output_fall_ns;
    t_access_ns      = (t_access_rise_ns > t_access_fall_ns) ? t_access_rise_ns : t_access_fall_ns;
  endtask

  // ----------------------------------------------------------------------------
  // Parameter set-up
  // ----------------------------------------------------------------------------

  task automatic parameter_default(input string name, inout real value, input real default_value);
    if (!$value$plusargs({name, "=%f"}, value)) value = default_value;
  endtask

  // The defaults are the model bench's figures at tt and 25 C from a run of
  // `signoff sim` outside CI on commit 6584447. The supply figures are VDD
  // and VDDA together.
  real default_v_cell [0:8] = '{1.20, 1.05, 0.90, 0.75, 0.60, 0.45, 0.30, 0.15, 0.00};
  real default_i_cell [0:8] = '{57.559, 56.4486, 55.152, 53.5742, 51.4718, 48.0556, 40.8998, 25.6525, 0.0701};
  real default_split [0:5] = '{7.933, 31.694, 84.547, 182.44, 385.89, 740.843};
  real default_t_sense [0:5] = '{0.16283, 0.161734, 0.160372, 0.158544, 0.155644, 0.155594};

  initial begin
    parameter_default("t_clock_wordline_ns", t_clock_wordline_ns, 1.22406);
    parameter_default("t_wordline_rise_ns",  t_wordline_rise_ns,  0.367486);
    parameter_default("c_bitline_ff",        c_bitline_ff,        24.3438);
    parameter_default("c_replica_ff",        c_replica_ff,        32.7522);
    parameter_default("v_trip_v",            v_trip_v,            0.362616);
    parameter_default("t_detector_ns",       t_detector_ns,       0.07803);
    parameter_default("t_replica_edge_ns",   t_replica_edge_ns,   0.0271048);
    for (int k = 0; k < 9; k++) begin
      parameter_default($sformatf("v_cell%0d_v", k), v_cell_v[k], default_v_cell[k]);
      parameter_default($sformatf("i_cell%0d_ua", k), i_cell_ua[k], default_i_cell[k]);
    end
    for (int k = 0; k < 6; k++) begin
      parameter_default($sformatf("sense_split%0d_mv", k), sense_split_mv[k], default_split[k]);
      parameter_default($sformatf("t_sense%0d_ns", k), t_sense_ns[k], default_t_sense[k]);
    end
    parameter_default("v_offset_mv",         v_offset_mv,         7.92507);
    parameter_default("t_output_rise_ns",    t_output_rise_ns,    0.365334);
    parameter_default("t_output_fall_ns",    t_output_fall_ns,    0.44682);
    parameter_default("t_ready_ns",          t_ready_ns,          2.52896);
    parameter_default("t_pd_clock_ns",       t_pd_clock_ns,       10.5);
    parameter_default("v_retention_v",       v_retention_v,       0.7);
    parameter_default("i_leakage_ua",        i_leakage_ua,        0.0104017);
    parameter_default("i_idle_ua",           i_idle_ua,           0.151763);
    parameter_default("q_read_pc",           q_read_pc,           3.1045);
    parameter_default("q_write_pc",          q_write_pc,          1.93427);
    parameter_default("q_clock_pc",          q_clock_pc,          0.548075);
    #0 access_time();
  end

  // ----------------------------------------------------------------------------
  // Power-down, ready and retention
  // ----------------------------------------------------------------------------

  logic  ready;          // periphery powered and released
  logic  clock_allowed;  // t_PDCLK has passed since PD fell
  logic  supply_ok;

  assign supply_ok = (VDD >= 1.0) && (VDDA >= 1.0);

  // The periphery's state is unknown until its supply settles, so ready
  // leaves X with a falling edge that resets the self-test logic.
  initial begin
    ready         = 1'bx;
    clock_allowed = 1'b0;
    #0.001;
    if (ready === 1'bx) ready = 1'b0;
  end

  // The periphery powers up t_ready after PD is low with both supplies good,
  // whichever comes last. An unknown PD counts as power-down.
  logic powered;
  assign powered = (PD === 1'b0) && supply_ok;

  // Each change of power starts a new epoch, so a timer of an earlier one
  // never sets ready.
  int power_epoch = 0;

  always @(powered) begin
    power_epoch++;
    if (!powered) begin
      ready         = 1'b0;
      clock_allowed = 1'b0;
    end else begin
      fork
        release_ready(power_epoch);
        allow_clock(power_epoch);
      join_none
    end
  end

  task automatic release_ready(input int epoch);
    #(t_ready_ns);
    if (powered && epoch == power_epoch) ready = 1'b1;
  endtask

  task automatic allow_clock(input int epoch);
    #(t_pd_clock_ns);
    if (powered && epoch == power_epoch) clock_allowed = 1'b1;
  endtask

  // Data survive power-down while VDDA stays at or above the retention voltage
  logic [15:0] memory [0:15];

  always @(VDDA)
    if (VDDA < v_retention_v)
      for (int w = 0; w < 16; w++) memory[w] = 16'hxxxx;

  // ----------------------------------------------------------------------------
  // Self-test logic and port multiplexer
  // ----------------------------------------------------------------------------

  logic        en_mux, we_mux;
  logic [3:0]  addr_mux;
  logic [15:0] din_mux;
  logic        en_core, we_core;
  logic [3:0]  addr_core;
  logic [15:0] din_core;
  logic        done_core, pass_core;

  sram_bist bist (
      .CLK    (CLK),
      .TEST   (TEST),
      .RSTB   (ready),
      .EN_I   (EN),
      .WE_I   (WE),
      .ADDR_I (ADDR),
      .DIN_I  (DIN),
      .DOUT   (DOUT),
      .EN_O   (en_mux),
      .WE_O   (we_mux),
      .ADDR_O (addr_mux),
      .DIN_O  (din_mux),
      .DONE   (done_core),
      .PASS   (pass_core)
  );

  // The multiplexer and its wires reach the input registers 50 ps after a
  // launching edge, so the registers sample what came before the edge.
  assign #0.05 en_core   = en_mux;
  assign #0.05 we_core   = we_mux;
  assign #0.05 addr_core = addr_mux;
  assign #0.05 din_core  = din_mux;

  // Flags are isolated on VDD, low in power-down
  assign DONE = ready ? done_core : 1'b0;
  assign PASS = ready ? pass_core : 1'b0;

  // ----------------------------------------------------------------------------
  // Accesses
  // ----------------------------------------------------------------------------

  logic [15:0] dout_latch;
  logic        dout_valid;
  int          access_count;

  assign DOUT = PD ? 16'h0000 : (dout_valid ? dout_latch : 16'hxxxx);

  initial begin
    dout_valid   = 1'b0;
    dout_latch   = 16'hxxxx;
    access_count = 0;
  end

  // The output latches come up in any state after a wake
  always @(posedge PD) dout_valid = 1'b0;

  // Supply charge, VDD and VDDA together
  //   Q(t) = integral of I_leakage in power-down and I_idle when powered
  //        + Q_read, Q_write or Q_clock at every CLK edge once ready
  // The base current is integrated up to each change of power and each edge,
  // and to any time a testbench calls settle_charge.
  real     charge_pc;
  real     base_ua;
  realtime charge_time;

  initial begin
    charge_pc   = 0.0;
    base_ua     = 0.0;
    charge_time = 0.0;
  end

  task automatic settle_charge;
    charge_pc   = charge_pc + 1e-3 * base_ua * ($realtime - charge_time);
    charge_time = $realtime;
    base_ua     = powered ? i_idle_ua : i_leakage_ua;
  endtask

  always @(powered) settle_charge();

  always @(posedge CLK)
    if (powered && ready) begin
      settle_charge();
      if (en_core !== 1'b1) charge_pc = charge_pc + q_clock_pc;
      else if (we_core === 1'b1) charge_pc = charge_pc + q_write_pc;
      else charge_pc = charge_pc + q_read_pc;
    end

  // The clock gate is transparent only while CLK is low, so ready must come
  // before the edge. An edge with EN high before t_PDCLK breaks the port rule.
  always @(posedge CLK) begin : access
    logic        enable, write;
    logic [3:0]  address;
    logic [15:0] data, read_word;
    enable  = en_core;
    write   = we_core;
    address = addr_core;
    data    = din_core;

    if (ready && enable !== 1'b0) begin
      if (!clock_allowed || enable !== 1'b1 || ^{write, address} === 1'bx) begin
        dout_latch = 16'hxxxx;
        dout_valid = 1'b1;
        if (write !== 1'b0) begin
          if (^address === 1'bx) for (int w = 0; w < 16; w++) memory[w] = 16'hxxxx;
          else memory[address] = 16'hxxxx;
        end
      end else if (write) begin
        memory[address] = data;
      end else begin
        read_word = memory[address];
        access_time();
        fork
          begin : output_edges
            real first, second;
            logic rising_first;
            rising_first = t_access_rise_ns <= t_access_fall_ns;
            first  = rising_first ? t_access_rise_ns : t_access_fall_ns;
            second = rising_first ? t_access_fall_ns : t_access_rise_ns;
            #(first);
            if (ready) begin
              for (int b = 0; b < 16; b++)
                if (split_mv <= v_offset_mv)
                  dout_latch[b] = 1'bx;
                else if (!dout_valid || dout_latch[b] !== read_word[b])
                  if ((read_word[b] === 1'b1) == rising_first) dout_latch[b] = read_word[b];
            end
            #(second - first);
            if (ready) begin
              for (int b = 0; b < 16; b++)
                if (split_mv > v_offset_mv) dout_latch[b] = read_word[b];
              dout_valid = 1'b1;
            end
          end
        join_none
      end
    end
  end

endmodule
