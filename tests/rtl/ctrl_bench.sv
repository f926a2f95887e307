`timescale 1ns/1ps

module ctrl_bench;

  localparam int WINDOW_FAST    = 240;
  localparam int WINDOW_PRECISE = 3984;
  localparam int SETTLE_CYCLES  = 8;
  localparam realtime CLK_PERIOD = 1000.0;

  logic        clk_ref = 1'b0;
  logic        rst_n   = 1'b1;
  logic        mode    = 1'b1;
  logic        core_ok = 1'b1;
  logic        osc_clk = 1'b0;
  logic        mode_q;
  logic [15:0] count;
  logic        count_mode;
  logic        valid;

  skotem_ctrl dut (
    .clk_ref    (clk_ref),
    .rst_n      (rst_n),
    .mode       (mode),
    .core_ok    (core_ok),
    .osc_clk    (osc_clk),
    .mode_q     (mode_q),
    .count      (count),
    .count_mode (count_mode),
    .valid      (valid)
  );

  int errors = 0;

  task automatic fail(input string message);
    errors++;
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  task automatic finish(input string name);
    if (errors == 0) begin
      $display("PASS %s (%0d results, %0.1f us simulated)", name, result_count.size(), $realtime / 1000.0);
      $finish;
    end else begin
      $fatal(1, "FAIL %s: %0d errors", name, errors);
    end
  endtask

  // watchdog
  realtime time_limit = 120.0e6;
  initial begin
    #(time_limit);
    fail("time limit reached");
    finish("watchdog");
  end

  // clk_ref
  initial begin
    #137.0;
    forever #(CLK_PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  // oscillator model
  // osc_mhz is the fast-mode rate and the precise legs halve it, as in the analog core
  // the oscillator runs only while core_ok is high unless osc_follows_core is cleared
  real osc_mhz          = 1.9;
  bit  osc_run          = 1'b1;
  bit  osc_follows_core = 1'b1;
  wire osc_running      = osc_run && (core_ok || !osc_follows_core);

  initial begin
    #53.217;
    forever begin
      if (!osc_running)
        wait (osc_running);
      #(500.0 / (osc_mhz * (mode_q === 1'b0 ? 0.5 : 1.0)));
      if (osc_running)
        osc_clk = ~osc_clk;
    end
  end

  // reset helpers
  bit reset_seen = 1'b0;

  task automatic apply_reset(input realtime length = 2300.0);
    rst_n = 1'b0;
    #(length);
    rst_n = 1'b1;
  endtask

  // $isunknown is avoided because Icarus 13 misreports it for a concatenation
  function automatic bit outputs_unknown();
    return (^{mode_q, count, count_mode, valid}) === 1'bx;
  endfunction

  always @(negedge rst_n) begin
    reset_seen <= 1'b1;
    #1;
    if (outputs_unknown())
      fail("output unknown 1 ns after reset asserted");
    else if ({mode_q, count, count_mode, valid} != '0)
      fail("output not cleared by reset");
  end

  always @(clk_ref or mode_q or count or count_mode or valid) begin
    if (reset_seen && outputs_unknown())
      fail($sformatf("output unknown: mode_q=%b count=%h count_mode=%b valid=%b", mode_q, count, count_mode, valid));
  end

  // window record
  int      window_index = 0;
  int      edges_in_window;
  bit      gate_mode;
  realtime gate_rise_time;
  realtime mode_q_time = 0.0;
  int      closed_index = 0;
  int      closed_edges;
  bit      closed_mode;
  realtime closed_time;
  event    window_opened;
  event    window_closed;

  always @(posedge osc_clk)
    if (dut.gate === 1'b1)
      edges_in_window++;

  always @(posedge dut.gate) begin
    window_index++;
    edges_in_window = 0;
    gate_mode       = mode_q;
    gate_rise_time  = $realtime;
    if (rst_n && mode_q_time > 0.0 && $realtime - mode_q_time < SETTLE_CYCLES * CLK_PERIOD - 1.0)
      fail($sformatf("window %0d opened %0.3f us after mode_q changed", window_index, ($realtime - mode_q_time) / 1000.0));
    -> window_opened;
  end

  always @(negedge dut.gate) begin
    closed_index = window_index;
    closed_edges = edges_in_window;
    closed_mode  = gate_mode;
    closed_time  = $realtime;
    if (rst_n) begin
      realtime expected;
      expected = (gate_mode ? WINDOW_FAST : WINDOW_PRECISE) * CLK_PERIOD;
      if ($realtime - gate_rise_time != expected)
        fail($sformatf("window %0d gate high for %0.3f us", window_index, ($realtime - gate_rise_time) / 1000.0));
    end
    -> window_closed;
  end

  always @(mode_q) begin
    if (reset_seen && rst_n) begin
      mode_q_time = $realtime;
`ifdef GATE_LEVEL
      if (dut.gate === 1'b1)
`else
      if (dut.gate === 1'b1 || dut.state !== dut.IDLE)
`endif
        fail($sformatf("mode_q changed to %b during window %0d", mode_q, window_index));
    end
  end

  // delivered results
  int      result_count[$];
  bit      result_mode[$];
  int      result_edges[$];
  int      result_window[$];
  realtime result_time[$];
  int      delivered_index = 0;
  bit      valid_last = 1'b0;

  always @(negedge clk_ref) begin
    if (valid === 1'b1 && valid_last)
      fail("valid high for more than one clk_ref cycle");
    valid_last = (valid === 1'b1);
    if (valid === 1'b1) begin
      result_count.push_back(count);
      result_mode.push_back(count_mode);
      result_edges.push_back(closed_edges);
      result_window.push_back(closed_index);
      result_time.push_back($realtime);
      if (dut.gate !== 1'b0)
        fail("valid while the gate is open");
      if (closed_index == delivered_index)
        fail($sformatf("window %0d delivered twice", closed_index));
      delivered_index = closed_index;
      if (count_mode !== closed_mode)
        fail($sformatf("window %0d ran in mode %b but count_mode is %b", closed_index, closed_mode, count_mode));
      if (count != 0 && (int'(count) > closed_edges + 1 || int'(count) < closed_edges - 1))
        fail($sformatf("window %0d count %0d, testbench counted %0d edges", closed_index, count, closed_edges));
    end
  end

  // count and count_mode change only together with valid
  always @(count or count_mode) begin
    #1;
    if (rst_n && reset_seen && valid !== 1'b1)
      fail("count or count_mode changed without valid");
  end

  // test helpers
  task automatic wait_results(input int number);
    int target;
    target = result_count.size() + number;
    while (result_count.size() < target)
      @(negedge clk_ref);
  endtask

  function automatic int last_result();
    return result_count[result_count.size() - 1];
  endfunction

  task automatic expect_fault(input int index, input string what);
    if (result_count[index] != 0)
      fail($sformatf("%s: window %0d delivered %0d, expected fault code 0", what, result_window[index], result_count[index]));
  endtask

  task automatic expect_reading(input int index, input string what);
    if (result_count[index] == 0)
      fail($sformatf("%s: window %0d delivered fault code 0, expected a reading", what, result_window[index]));
  endtask

  task automatic expect_count(input int index, input int expected, input bit fast, input string what);
    if (result_mode[index] !== fast)
      fail($sformatf("%s: window %0d count_mode %b, expected %b", what, result_window[index], result_mode[index], fast));
    if (result_count[index] < expected - 1 || result_count[index] > expected + 1)
      fail($sformatf("%s: window %0d count %0d, expected %0d +-1", what, result_window[index], result_count[index], expected));
  endtask

  function automatic int result_of(input int window);
    for (int i = 0; i < result_count.size(); i++)
      if (result_window[i] == window)
        return i;
    return -1;
  endfunction

  task automatic wait_window(input int window);
    while (result_of(window) < 0)
      @(negedge clk_ref);
  endtask

  task automatic expect_dropped(input int window, input string what);
    if (result_of(window) >= 0)
      fail($sformatf("%s: window %0d delivered %0d, expected no result", what, window, result_count[result_of(window)]));
  endtask

endmodule
