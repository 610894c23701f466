// Power-up sequencer and bitstream retiming for the STEDRA macro.
module sequencer (
  input  logic clk,
  input  logic pd,
  input  logic dec,
  output logic bias_en,
  output logic bias_en_n,
  output logic cm_en,
  output logic cm_en_n,
  output logic int_run,
  output logic int_run_n,
  output logic cmp_en,
  output logic cmp_en_n,
  output logic ready,
  output logic dout
);

  // STEP COUNTS
  localparam int unsigned CM_COUNT    = 5;
  localparam int unsigned RUN_COUNT   = 9;
  localparam int unsigned READY_COUNT = 13;

  logic [1:0] sync;   // PD release synchronizer
  logic       released;
  logic [3:0] count;  // saturates at READY_COUNT

  assign released = sync[1];

  // RELEASE SYNCHRONIZER
  // The first flop can go metastable when PD falls near a CLK edge, and only the
  // second flop feeds the counter and the outputs.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};
  end

  // STEP COUNTER
  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      count <= '0;
    else if (released && count != READY_COUNT[3:0])
      count <= count + 4'd1;
  end

  // ENABLES
  // Each enable is set at the rising edge where count holds its step value, so
  // BIAS_EN rises at the first edge that sees the synchronized release (count 0).
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bias_en <= 1'b0;
      cm_en   <= 1'b0;
      int_run <= 1'b0;
      cmp_en  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= released;
      cm_en   <= released && count >= CM_COUNT[3:0];
      int_run <= released && count >= RUN_COUNT[3:0];
      cmp_en  <= released && count >= RUN_COUNT[3:0];
      ready   <= released && count >= READY_COUNT[3:0];
    end
  end

  assign bias_en_n = ~bias_en;
  assign cm_en_n   = ~cm_en;
  assign int_run_n = ~int_run;
  assign cmp_en_n  = ~cmp_en;

  // DECISION RETIMING
  // DEC follows the retiming strobe, 10 to 30 ns after the rising edge across corners,
  // so it is taken on the falling edge. The comparator bench prints its margin.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) dout <= 1'b0;
    else    dout <= dec && ready;
  end

endmodule
