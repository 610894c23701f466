`timescale 1ns/1ps

module sequencer_tb;

  // STEP TABLE
  localparam int SYNC_STAGES = 2;
  localparam int BIAS_STEP   = 0;
  localparam int CM_STEP     = 5;
  localparam int RUN_STEP    = 9;
  localparam int READY_STEP  = 13;

  localparam real PERIOD      = 100.0;
  localparam real SKEW        = 1.0;    // check ahead of each edge
  localparam int  FULL_CLOCKS = SYNC_STAGES + 1 + READY_STEP + 4;
  localparam int  LAST_CLOCKS = 400;
  localparam int  SHOWN       = 12;

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic dec = 1'b0;

  wire bias_en, bias_en_n, cm_en, cm_en_n, int_run, int_run_n;
  wire cmp_en, cmp_en_n, ready, dout;

  sequencer dut (
    .clk(clk), .pd(pd), .dec(dec),
    .bias_en(bias_en), .bias_en_n(bias_en_n),
    .cm_en(cm_en), .cm_en_n(cm_en_n),
    .int_run(int_run), .int_run_n(int_run_n),
    .cmp_en(cmp_en), .cmp_en_n(cmp_en_n),
    .ready(ready), .dout(dout)
  );

  // CLOCK
  always #(PERIOD / 2) clk = ~clk;

  // DECISION STREAM
  logic [31:0] state = 32'h5EED_0C1C;
  logic        decision = 1'b0;

  always @(posedge clk) begin
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    #(10.0 + (state[31:16] % 2001) / 100.0);
    decision = state[0];
    dec = decision;
  end

  // REFERENCE MODEL
  int   edges = 0;        // rising edges seen with PD low
  logic model_dout = 1'b0;

  function automatic logic reached(int step);
    return edges >= SYNC_STAGES + 1 + step;
  endfunction

  always @(posedge pd) begin
    edges = 0;
    model_dout = 1'b0;
  end

  always @(posedge clk)
    if (pd === 1'b0 && edges < 1000) edges++;

  always @(negedge clk)
    if (pd === 1'b0) model_dout = decision & reached(READY_STEP);

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic compare(string name, logic got, logic expected);
    if (got !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0.3f ns: %s expected %b got %b", $realtime, name, expected, got);
    end
  endtask

  task automatic check_outputs();
    checks++;
    compare("bias_en", bias_en, reached(BIAS_STEP));
    compare("bias_en_n", bias_en_n, !reached(BIAS_STEP));
    compare("cm_en", cm_en, reached(CM_STEP));
    compare("cm_en_n", cm_en_n, !reached(CM_STEP));
    compare("int_run", int_run, reached(RUN_STEP));
    compare("int_run_n", int_run_n, !reached(RUN_STEP));
    compare("cmp_en", cmp_en, reached(RUN_STEP));
    compare("cmp_en_n", cmp_en_n, !reached(RUN_STEP));
    compare("ready", ready, reached(READY_STEP));
    compare("dout", dout, model_dout);
  endtask

  logic started = 1'b0;

  always @(clk) begin
    #(PERIOD / 2 - SKEW);
    if (started) check_outputs();
  end

  always @(posedge pd) begin
    #0.010;
    if (pd) check_outputs();
  end

  // STIMULUS
  // Release offsets are taken from a rising edge, so 99.997 is 3 ps ahead of the next one.
  real release_offsets[10] = '{99.997, 99.999, 0.001, 0.003, 49.997, 49.999, 50.001, 50.003, 25.0, 75.0};
  int  pulse_edges[5];

  task automatic release_at(real offset);
    @(posedge clk);
    #(offset) pd = 1'b0;
  endtask

  task automatic power_down(int clocks);
    @(posedge clk);
    #30 pd = 1'b1;
    repeat (clocks) @(posedge clk);
  endtask

  task automatic short_pulse(real offset, real width);
    repeat (FULL_CLOCKS) @(posedge clk);
    #(offset) pd = 1'b1;
    #(width) pd = 1'b0;
  endtask

  initial begin
    #1 pd = 1'b1;
    started = 1'b1;
    repeat (3) @(posedge clk);

    // RELEASE PHASE
    foreach (release_offsets[i]) begin
      release_at(release_offsets[i]);
      repeat (FULL_CLOCKS) @(posedge clk);
      power_down(2);
    end

    // PD WITHIN EACH STEP
    pulse_edges[0] = SYNC_STAGES;
    pulse_edges[1] = SYNC_STAGES + 1 + (BIAS_STEP + CM_STEP) / 2;
    pulse_edges[2] = SYNC_STAGES + 1 + (CM_STEP + RUN_STEP) / 2;
    pulse_edges[3] = SYNC_STAGES + 1 + (RUN_STEP + READY_STEP) / 2;
    pulse_edges[4] = SYNC_STAGES + 1 + READY_STEP + 4;
    foreach (pulse_edges[i]) begin
      release_at(25.0);
      repeat (pulse_edges[i] - 1) @(posedge clk);
      power_down(3);
      #30 pd = 1'b0;
      repeat (FULL_CLOCKS) @(posedge clk);
      power_down(2);
    end

    // SHORT PD PULSES
    // The third one spans a rising edge.
    release_at(25.0);
    short_pulse(10, 30);
    short_pulse(60, 2);
    short_pulse(80, 40);
    short_pulse(30, 40);

    // LONG RECORD
    repeat (LAST_CLOCKS) @(posedge clk);
    #(PERIOD / 2 + SKEW);

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $display("sequencer_tb complete");
    $finish;
  end

endmodule
