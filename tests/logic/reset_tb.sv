`timescale 1ns/1ps

module reset_tb;

  parameter PARAM_FILE = "tests/cases/model/params_synthetic.txt";

  localparam realtime CLK_PERIOD  = 1000.0;
  localparam realtime TIME_LIMIT  = 60.0e6;
  localparam int      WAIT_CYCLES = 4500;
  localparam int      CASE_LIMIT  = 16;
  localparam int      BITS        = 19;

  real         temp_c        = 30.0;
  real         current_scale = 1.0;
  logic        clk_ref       = 1'b0;
  logic        rst_n         = 1'bx;
  logic        mode          = 1'bx;
  logic [1:0]  trim          = 2'd0;
  logic        core_ok       = 1'bx;
  logic        mode_q;
  logic [15:0] count;
  logic        count_mode;
  logic        valid;
  logic        osc_clk;
  real         f_hz;

  skotem_model #(
    .PARAM_FILE (PARAM_FILE)
  ) dut (.*);

  initial begin
    #211.733;
    forever #(CLK_PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  // unknown output bits, per case
  // Bits are picked one by one because Icarus 13 misreports $isunknown for a concatenation.
  int           case_number = 0;
  string        case_name [CASE_LIMIT];
  bit [BITS-1:0] unknown  [CASE_LIMIT];
  bit           watching = 1'b0;

  function automatic string bit_name(input int index);
    if (index < 16)
      return $sformatf("count[%0d]", index);
    case (index)
      16: return "count_mode";
      17: return "valid";
      default: return "mode_q";
    endcase
  endfunction

  function automatic void scan();
    logic [BITS-1:0] outputs;
    outputs = {mode_q, valid, count_mode, count};
    for (int i = 0; i < BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[case_number][i] = 1'b1;
  endfunction

  always @(mode_q or count or count_mode or valid or clk_ref)
    if (watching)
      scan();

  function automatic int report();
    int total;
    total = 0;
    for (int k = 1; k <= case_number; k++)
      for (int i = 0; i < BITS; i++)
        if (unknown[k][i]) begin
          total++;
          $display("UNKNOWN %0s: %0s", case_name[k], bit_name(i));
        end
    return total;
  endfunction

  // a case that cannot be set up ends the run without a clean figure
  task automatic setup_error(input string message);
    int total;
    total = report();
    if (total > 0)
      $display("unknown_outputs = %0d", total);
    $fatal(1, "reset_tb: case %0s not set up: %0s", case_name[case_number], message);
  endtask

  // reset asserted for a time, with mode and core_ok set a while before the release
  task automatic apply_reset(input string name, input realtime length, input logic mode_at_release,
                             input logic core_at_release);
    case_number++;
    case_name[case_number] = name;
    watching = 1'b1;
    rst_n    = 1'b0;
    #1.0;
    scan();
    #(length / 2.0 - 1.0);
    mode    = mode_at_release;
    core_ok = core_at_release;
    #(length / 2.0);
    rst_n = 1'b1;
    #1.0;
    scan();
  endtask

  task automatic wait_valid(input string what);
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(negedge clk_ref);
      if (valid === 1'b1)
        return;
    end
    setup_error($sformatf("no valid within %0d us %0s", WAIT_CYCLES, what));
  endtask

  task automatic wait_gate(input logic level);
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(negedge clk_ref);
      if (dut.ctrl.gate === level)
        return;
    end
    setup_error($sformatf("gate not %b within %0d us", level, WAIT_CYCLES));
  endtask

  task automatic wait_mode_q(input logic level);
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(posedge clk_ref);
      #1.0;
      if (mode_q === level)
        return;
    end
    setup_error($sformatf("mode_q not %b within %0d us", level, WAIT_CYCLES));
  endtask

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "reset_tb: watchdog, not finished after %0.0f us", TIME_LIMIT / 1000.0);
  end

  initial begin
    int total;

    // power-up, reset asserted before the first clk_ref edge, mode and core_ok unknown until the
    // middle of reset
    #100.0;
    apply_reset("power-up, mode and core_ok unknown", 3000.0, 1'b1, 1'b1);
    wait_valid("after the release");

    // idle between windows
    #1000.0;
    if (dut.ctrl.state !== dut.ctrl.IDLE || dut.ctrl.gate !== 1'b0)
      setup_error("controller not idle");
    apply_reset("idle after valid, mode fast, core_ok high", 2300.0, 1'b1, 1'b1);

    // start wait, then its first window with core_ok low
    #30000.0;
    mode    = 1'b0;
    core_ok = 1'b0;
    #500.0;
    if (dut.ctrl.state !== dut.ctrl.IDLE)
      setup_error("controller not waiting");
    apply_reset("start wait, mode precise, core_ok low", 2300.0, 1'b1, 1'b0);
    wait_valid("after the release");
    core_ok = 1'b1;

    // inside a fast window
    wait_gate(1'b1);
    #100.3e3;
    if (dut.ctrl.gate !== 1'b1)
      setup_error("gate not open");
    apply_reset("fast window, core_ok high", 2300.0, 1'b1, 1'b1);
    wait_valid("after the release");

    // drain after a fast window
    wait_gate(1'b1);
    wait_gate(1'b0);
    #1200.0;
    if (dut.ctrl.state !== dut.ctrl.DRAIN)
      setup_error("controller not in the drain");
    apply_reset("drain, mode fast, core_ok high", 2300.0, 1'b1, 1'b1);
    wait_valid("after the release");

    // drain with core_ok low, released into precise mode
    wait_gate(1'b1);
    wait_gate(1'b0);
    #700.0;
    core_ok = 1'b0;
    #500.0;
    if (dut.ctrl.state !== dut.ctrl.DRAIN)
      setup_error("controller not in the drain");
    apply_reset("drain with core_ok low, released in precise mode", 2300.0, 1'b0, 1'b1);
    wait_valid("after the release");

    // precise window with core_ok low
    wait_gate(1'b1);
    #500.0e3;
    core_ok = 1'b0;
    #10.0e3;
    if (dut.ctrl.gate !== 1'b1 || dut.ctrl.mode_q !== 1'b0)
      setup_error("precise gate not open");
    apply_reset("precise window, core_ok low", 2300.0, 1'b1, 1'b1);
    wait_valid("after the release");

    // mode and core_ok unknown inside a window
    wait_gate(1'b1);
    #50.0e3;
    watching = 1'b0;
    mode     = 1'bx;
    core_ok  = 1'bx;
    #20.0e3;
    if (dut.ctrl.gate !== 1'b1)
      setup_error("gate not open");
    apply_reset("fast window, mode and core_ok unknown", 2300.0, 1'b1, 1'b1);
    wait_valid("after the release");

    // mode and core_ok unknown while idle after valid
    #1000.0;
    watching = 1'b0;
    mode     = 1'bx;
    core_ok  = 1'bx;
    #300.0;
    if (dut.ctrl.state !== dut.ctrl.IDLE)
      setup_error("controller not idle");
    apply_reset("idle after valid, mode and core_ok unknown", 2300.0, 1'b1, 1'b1);

    // mode settle wait after a change of mode_q
    wait_mode_q(1'b1);
    #2300.0;
    if (dut.ctrl.state !== dut.ctrl.IDLE || dut.ctrl.gate !== 1'b0)
      setup_error("controller not in the mode settle wait");
    apply_reset("mode settle wait, mode fast", 2300.0, 1'b1, 1'b1);
    wait_valid("after the release");

    // reset pulse shorter than a clk_ref cycle, inside a window
    wait_gate(1'b1);
    #60.1e3;
    if (dut.ctrl.gate !== 1'b1)
      setup_error("gate not open");
    apply_reset("20 ns pulse in a fast window", 20.0, 1'b1, 1'b1);
    wait_valid("after the release");

    watching = 1'b0;
    total = report();
    $display("reset_tb: %0d cases, %0.1f ms simulated", case_number, $realtime / 1.0e6);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
