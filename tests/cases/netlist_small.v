/* Hand-written gate-level netlist for the converter tests */

module small(clk, rst_n, a, y, q);
  input clk;
  input rst_n;
  input a;
  output y;
  output q;
  wire [1:0] stage;
  wire \tie$hi ;
  wire held;

  // inverter on a bit of a bus
  sky130_fd_sc_hd__inv_1 inv0 (
    .A(a),
    .Y(stage[0])
  );
  (* keep = 1 *)
  sky130_fd_sc_hd__dfrtp_1 \flop$q  (
    .CLK(clk),
    .D(stage[0]),
    .RESET_B(rst_n),
    .Q(held)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(\tie$hi )
  );
  sky130_fd_sc_hd__nand2_1 nand0 (.A(held), .B(\tie$hi ), .Y(y));
  assign q = held;
endmodule
