`timescale 1ns/1ps

// port order must match the bridge vectors in top/ctrl_cosim.spice, first pin is the MSB
module skotem_ctrl_cosim #(
  parameter int CORE_SETTLE = 64
) (
  input  logic [4:0]  pins_in,
  output logic [19:0] pins_out
);

  logic        mode_q;
  logic [15:0] count;
  logic        count_mode;
  logic        valid;

  skotem_ctrl #(
    .CORE_SETTLE (CORE_SETTLE)
  ) ctrl (
    .clk_ref    (pins_in[4]),
    .rst_n      (pins_in[3]),
    .mode       (pins_in[2]),
    .core_ok    (pins_in[1]),
    .osc_clk    (pins_in[0]),
    .mode_q     (mode_q),
    .count      (count),
    .count_mode (count_mode),
    .valid      (valid)
  );

  // the gate is brought out for the whole-circuit benches, which count osc_clk edges inside it
  assign pins_out = {mode_q, count_mode, valid, count, ctrl.gate};

endmodule
