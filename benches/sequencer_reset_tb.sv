`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam real PERIOD      = 100.0;
  localparam real SKEW        = 1.0;   // check ahead of each edge
  localparam int  X_CLOCKS    = 3;
  localparam int  HOLD_CLOCKS = 8;
  localparam int  RUN_CLOCKS  = 30;    // READY comes at the 16th edge after release
  localparam int  SHOWN       = 12;

  string names[10] = '{"bias_en", "bias_en_n", "cm_en", "cm_en_n", "int_run",
                       "int_run_n", "cmp_en", "cmp_en_n", "ready", "dout"};
  real   delays[4] = '{1.0, 10.0, 100.0, 1000.0};

  // No flop and no PD is initialised, so every instance starts unknown.
  logic clk_running = 1'b0;
  logic clk_low     = 1'b0;
  logic clk_high    = 1'b1;
  logic pd_running;
  logic pd_stopped;
  logic dec_running;
  logic dec_stopped;

  wire [9:0] running, stopped_low, stopped_high;

  sequencer dut_running (
    .clk(clk_running), .pd(pd_running), .dec(dec_running),
    .bias_en(running[0]), .bias_en_n(running[1]),
    .cm_en(running[2]), .cm_en_n(running[3]),
    .int_run(running[4]), .int_run_n(running[5]),
    .cmp_en(running[6]), .cmp_en_n(running[7]),
    .ready(running[8]), .dout(running[9])
  );

  sequencer dut_low (
    .clk(clk_low), .pd(pd_stopped), .dec(dec_stopped),
    .bias_en(stopped_low[0]), .bias_en_n(stopped_low[1]),
    .cm_en(stopped_low[2]), .cm_en_n(stopped_low[3]),
    .int_run(stopped_low[4]), .int_run_n(stopped_low[5]),
    .cmp_en(stopped_low[6]), .cmp_en_n(stopped_low[7]),
    .ready(stopped_low[8]), .dout(stopped_low[9])
  );

  sequencer dut_high (
    .clk(clk_high), .pd(pd_stopped), .dec(dec_stopped),
    .bias_en(stopped_high[0]), .bias_en_n(stopped_high[1]),
    .cm_en(stopped_high[2]), .cm_en_n(stopped_high[3]),
    .int_run(stopped_high[4]), .int_run_n(stopped_high[5]),
    .cmp_en(stopped_high[6]), .cmp_en_n(stopped_high[7]),
    .ready(stopped_high[8]), .dout(stopped_high[9])
  );

  // CHECKS
  int unknown_outputs = 0;

  task automatic check_known(string label, logic [9:0] outputs);
    foreach (names[i])
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        if (unknown_outputs <= SHOWN)
          $display("unknown at %0.3f ns: %s, %s is %b", $realtime, label, names[i], outputs[i]);
      end
  endtask

  // CASE 1: CLOCK RUNNING
  // The comparator output is undefined while CMP_EN is low, so DEC is driven unknown until then.
  logic armed = 1'b0;
  logic bit_value = 1'b0;

  always #(PERIOD / 2) clk_running = ~clk_running;

  always @(posedge clk_running) begin
    #20 bit_value = ~bit_value;
    dec_running = running[6] === 1'b1 ? bit_value : 1'bx;
  end

  always @(clk_running) begin
    #(PERIOD / 2 - SKEW);
    if (armed) check_known("clock running", running);
  end

  task automatic run_case();
    repeat (X_CLOCKS) @(posedge clk_running);
    #25 pd_running = 1'b1;
    armed = 1'b1;
    repeat (HOLD_CLOCKS) @(posedge clk_running);
    #25 pd_running = 1'b0;
    repeat (RUN_CLOCKS) @(posedge clk_running);
    #(PERIOD / 2 + SKEW);
    armed = 1'b0;
  endtask

  // CASE 2: CLOCK STOPPED
  task automatic stopped_case();
    real elapsed = 0.0;
    #50 pd_stopped = 1'b1;
    foreach (delays[i]) begin
      #(delays[i] - elapsed);
      elapsed = delays[i];
      check_known("clock held low", stopped_low);
      check_known("clock held high", stopped_high);
    end
  endtask

  initial begin
    fork
      run_case();
      stopped_case();
    join

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequencer_reset_tb complete");
    $finish;
  end

endmodule
