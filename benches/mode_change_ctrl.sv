`timescale 1ns/1ps

// the cosimulation model of the mode-change bench: a 64-cycle precise window, all else as in
// skotem_ctrl_cosim with the 8-cycle core wait of the whole-circuit benches
module skotem_ctrl_mode (
  input  logic [4:0]  pins_in,
  output logic [19:0] pins_out
);

  skotem_ctrl_cosim #(
    .CORE_SETTLE (8)
  ) cosim (
    .pins_in  (pins_in),
    .pins_out (pins_out)
  );

  defparam cosim.ctrl.WINDOW_PRECISE = 64;

endmodule
