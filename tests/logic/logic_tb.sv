`timescale 1ns/1ps

module logic_tb;

  parameter PARAM_FILE = "tests/cases/model/params_synthetic.txt";

  localparam int      WINDOW_FAST    = 240;
  localparam int      WINDOW_PRECISE = 3984;
  localparam int      CORE_SETTLE    = 64;
  localparam int      MODE_SETTLE    = 8;
  localparam realtime CLK_PERIOD     = 1000.0;
  localparam realtime TIME_LIMIT     = 600.0e6;
  localparam int      WINDOW_LIMIT   = 2048;
  localparam int      WAIT_CYCLES    = 2 * WINDOW_PRECISE + 100;

  localparam int READ   = 0;
  localparam int FAULT  = 1;
  localparam int EITHER = 2;

  real         temp_c        = 30.0;
  real         current_scale = 1.0;
  logic        clk_ref       = 1'b0;
  logic        rst_n         = 1'b1;
  logic        mode          = 1'b1;
  logic [1:0]  trim          = 2'd0;
  logic        core_ok       = 1'b1;
  logic        mode_q;
  logic [15:0] count;
  logic        count_mode;
  logic        valid;
  logic        osc_clk;
  real         f_hz;

  skotem_model #(
    .PARAM_FILE     (PARAM_FILE),
    .WINDOW_FAST    (WINDOW_FAST),
    .WINDOW_PRECISE (WINDOW_PRECISE),
    .CORE_SETTLE    (CORE_SETTLE)
  ) dut (.*);

  wire gate = dut.ctrl.gate;

  // failure list
  int failures = 0;

  function automatic void fail(input string message);
    failures++;
    $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
  endfunction

  // clk_ref, its phase unrelated to the oscillator's start
  initial begin
    #137.291;
    forever #(CLK_PERIOD / 2.0) clk_ref = ~clk_ref;
  end

  function automatic int window_cycles(input bit fast);
    return fast ? WINDOW_FAST : WINDOW_PRECISE;
  endfunction

  // window records
  bit      tracking = 1'b0;
  int      window_index = 0;
  realtime open_time      [WINDOW_LIMIT];
  realtime close_time     [WINDOW_LIMIT];
  bit      window_fast    [WINDOW_LIMIT];
  bit      spoiled        [WINDOW_LIMIT];
  bit      closed         [WINDOW_LIMIT];
  bit      delivered      [WINDOW_LIMIT];
  int      delivered_count[WINDOW_LIMIT];
  real     expected_edges [WINDOW_LIMIT];
  bit      core_low       [WINDOW_LIMIT];
  bit      osc_paused     [WINDOW_LIMIT];
  bit      osc_dead       [WINDOW_LIMIT];
  bit      drain_core_low [WINDOW_LIMIT];
  bit      drain_osc_dead [WINDOW_LIMIT];

  // f_hz integrated over the open gate
  real     f_last = 0.0;
  realtime f_time = 0.0;
  real     edges_so_far = 0.0;

  function automatic void integrate(input bit open);
    if (open)
      edges_so_far += f_last * ($realtime - f_time) * 1.0e-9;
    f_last = f_hz;
    f_time = $realtime;
  endfunction

  realtime core_rise_time = -1.0e9;
  realtime mode_q_time    = -1.0e9;

  function automatic void window_open();
    int w;
    if (window_index > 0 && !spoiled[window_index] && !delivered[window_index])
      fail($sformatf("window %0d was never delivered", window_index));
    if (window_index == WINDOW_LIMIT - 1) begin
      fail("window record full");
      tracking = 1'b0;
      return;
    end
    window_index++;
    w = window_index;
    open_time[w]   = $realtime;
    window_fast[w] = mode_q;
    spoiled[w]     = (mode !== mode_q);
    core_low[w]    = (core_ok !== 1'b1);
    osc_paused[w]  = (f_hz == 0.0);
    edges_so_far   = 0.0;
    f_last         = f_hz;
    f_time         = $realtime;
    if ($realtime - mode_q_time < MODE_SETTLE * CLK_PERIOD - 1.0)
      fail($sformatf("window %0d opened %0.3f us after mode_q changed", w, ($realtime - mode_q_time) / 1000.0));
  endfunction

  function automatic void window_close();
    int      w;
    realtime length;
    w = window_index;
    integrate(1'b1);
    closed[w]         = 1'b1;
    close_time[w]     = $realtime;
    expected_edges[w] = edges_so_far;
    osc_dead[w]       = (f_hz == 0.0);
    length = $realtime - open_time[w];
    if (length < window_cycles(window_fast[w]) * CLK_PERIOD - 0.001
        || length > window_cycles(window_fast[w]) * CLK_PERIOD + 0.001)
      fail($sformatf("window %0d gate high for %0.3f us", w, length / 1000.0));
  endfunction

  // gate, mode and mode_q in one process, so that a window is opened before it can be spoiled
  logic gate_last = 1'b0;

  always @(gate or mode or mode_q) begin
    if (tracking) begin
      if (gate === 1'b1 && gate_last !== 1'b1)
        window_open();
      else if (gate !== 1'b1 && gate_last === 1'b1 && window_index > 0)
        window_close();
      if (gate === 1'b1 && mode !== mode_q && window_index > 0)
        spoiled[window_index] = 1'b1;
    end
    gate_last = gate;
  end

  always @(mode_q) begin
    if (tracking) begin
      mode_q_time = $realtime;
      if (gate === 1'b1)
        fail($sformatf("mode_q changed to %b inside window %0d", mode_q, window_index));
    end
  end

  always @(f_hz) begin
    integrate(gate === 1'b1);
    if (tracking && window_index > 0 && f_hz == 0.0) begin
      if (gate === 1'b1)
        osc_paused[window_index] = 1'b1;
      else if (!delivered[window_index])
        drain_osc_dead[window_index] = 1'b1;
    end
  end

  always @(core_ok) begin
    if (core_ok === 1'b1)
      core_rise_time = $realtime;
    else if (tracking && window_index > 0) begin
      if (gate === 1'b1)
        core_low[window_index] = 1'b1;
      else if (!delivered[window_index])
        drain_core_low[window_index] = 1'b1;
    end
  end

  // expected outcome of a window
  // A window that opens 64 to 67 us after core_ok rose can go either way, because core_ok passes
  // two synchroniser flops before the settle count starts.
  function automatic int outcome(input int w);
    realtime core_age;
    real     floor_count;
    core_age    = open_time[w] - core_rise_time;
    floor_count = window_cycles(window_fast[w]) / 2;
    if (core_low[w] || core_age < CORE_SETTLE * CLK_PERIOD || osc_dead[w] || expected_edges[w] < floor_count - 1.0)
      return FAULT;
    if (core_age < (CORE_SETTLE + 3) * CLK_PERIOD || osc_paused[w] || drain_core_low[w] || drain_osc_dead[w]
        || expected_edges[w] < floor_count + 1.0)
      return EITHER;
    return READ;
  endfunction

  // deliveries
  int      deliveries     = 0;
  int      readings       = 0;
  int      fault_codes    = 0;
  int      last_window    = 0;
  int      last_count     = -1;
  bit      valid_last     = 1'b0;
  bit      valid_unknown  = 1'b0;
  realtime valid_rise_time = -1.0e9;
  realtime move_time       = -1.0e9;
  realtime move_checked    = -1.0e9;

  always @(posedge valid)
    valid_rise_time = $realtime;

  always @(negedge valid) begin
    if (tracking && ($realtime - valid_rise_time < CLK_PERIOD - 0.001 || $realtime - valid_rise_time > CLK_PERIOD + 0.001))
      fail($sformatf("valid high for %0.3f us", ($realtime - valid_rise_time) / 1000.0));
  end

  always @(count or count_mode)
    move_time = $realtime;

  function automatic void deliver();
    int      w;
    int      expect_outcome;
    realtime latency;
    real     error;
    w = window_index;
    if (w == 0 || !closed[w] || delivered[w]) begin
      fail($sformatf("valid with no window waiting (count %0d)", count));
      return;
    end
    delivered[w]       = 1'b1;
    delivered_count[w] = count;
    deliveries++;
    last_window = w;
    last_count  = count;

    if (spoiled[w])
      fail($sformatf("window %0d saw a mode change while open but was delivered with count %0d", w, count));
    latency = valid_rise_time - close_time[w];
    if (latency < 3.0 * CLK_PERIOD - 0.001 || latency > 7.0 * CLK_PERIOD + 0.001)
      fail($sformatf("window %0d delivered %0.3f us after its close", w, latency / 1000.0));
    if (count_mode !== window_fast[w])
      fail($sformatf("window %0d ran with mode_q %b, count_mode is %b", w, window_fast[w], count_mode));
    if ((^count) === 1'bx) begin
      fail($sformatf("window %0d delivered an unknown count", w));
      return;
    end

    expect_outcome = outcome(w);
    error = real'(count) - expected_edges[w];
    if (count == 0)
      fault_codes++;
    else
      readings++;
    if (expect_outcome == FAULT && count != 0)
      fail($sformatf("window %0d delivered %0d, expected the fault code (%0.2f edges, core_ok %0.1f us before the open)",
                     w, count, expected_edges[w], (open_time[w] - core_rise_time) / 1000.0));
    else if (expect_outcome == READ && count == 0)
      fail($sformatf("window %0d delivered the fault code, expected %0.2f edges", w, expected_edges[w]));
    else if (count != 0 && !osc_paused[w] && (error > 1.0 || error < -1.0))
      fail($sformatf("window %0d delivered %0d, expected %0.2f edges (%0s mode, f_hz %0.1f kHz)", w, count,
                     expected_edges[w], window_fast[w] ? "fast" : "precise",
                     expected_edges[w] / window_cycles(window_fast[w]) * 1.0e3));
  endfunction

  // valid width, static count and deliveries, sampled mid-cycle
  always @(negedge clk_ref) begin
    if (tracking) begin
      if (valid !== 1'b0 && valid !== 1'b1) begin
        if (!valid_unknown)
          fail("valid unknown");
        valid_unknown = 1'b1;
      end else begin
        valid_unknown = 1'b0;
      end
      if (move_time > move_checked) begin
        if (!(valid === 1'b1 && valid_rise_time == move_time))
          fail($sformatf("count or count_mode moved at %0.3f us without valid rising", move_time / 1000.0));
        move_checked = move_time;
      end
      if (valid === 1'b1 && !valid_last)
        deliver();
      valid_last = (valid === 1'b1);
    end
  end

  // waits, each with a bound
  task automatic wait_delivery(input string what);
    int seen;
    seen = deliveries;
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(negedge clk_ref);
      #1.0;
      if (deliveries != seen)
        return;
    end
    fail($sformatf("%s: no delivery within %0d us", what, WAIT_CYCLES));
  endtask

  task automatic wait_valid(input string what);
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(posedge clk_ref);
      #1.0;
      if (valid === 1'b1)
        return;
    end
    fail($sformatf("%s: no valid within %0d us", what, WAIT_CYCLES));
  endtask

  task automatic wait_open(input string what);
    int seen;
    seen = window_index;
    for (int cycle = 0; cycle < WAIT_CYCLES; cycle++) begin
      @(posedge clk_ref);
      #1.0;
      if (window_index != seen)
        return;
    end
    fail($sformatf("%s: no window opened within %0d us", what, WAIT_CYCLES));
  endtask

  // wait for the first delivery of a window that opened after a time
  task automatic wait_delivery_after(input realtime after, input string what);
    for (int attempt = 0; attempt < 4; attempt++) begin
      wait_delivery(what);
      if (open_time[last_window] > after)
        return;
    end
    fail($sformatf("%s: no window opened after %0.3f us was delivered", what, after / 1000.0));
  endtask

  task automatic expect_last(input int window, input bit fault, input string what);
    if (last_window != window)
      fail($sformatf("%s: last delivery is window %0d, expected window %0d", what, last_window, window));
    else if (fault && last_count != 0)
      fail($sformatf("%s: window %0d delivered %0d, expected the fault code", what, window, last_count));
    else if (!fault && last_count == 0)
      fail($sformatf("%s: window %0d delivered the fault code, expected a reading", what, window));
  endtask

  // mode applied between windows, just after a close
  task automatic set_mode(input bit fast);
    if (mode_q === fast)
      return;
    wait_open("mode change");
    @(negedge gate);
    #300.0;
    mode = fast;
    wait_delivery_after($realtime, "mode change");
    if (count_mode !== fast)
      fail($sformatf("mode change: delivered count_mode %b, expected %b", count_mode, fast));
  endtask

  // conversions across temperature
  task automatic sweep(input real temps[], input int windows);
    foreach (temps[i]) begin
      wait_delivery("sweep");
      temp_c = temps[i];
      for (int k = 0; k < windows; k++) begin
        wait_delivery($sformatf("%0.0f C", temps[i]));
        expect_last(last_window, 1'b0, $sformatf("%0.0f C", temps[i]));
      end
    end
  endtask

  // mode change near a gate edge
  // The opening is expected 3 cycles after valid, which holds while no mode change is pending.
  task automatic mode_case(input bit at_close, input realtime offset, input bit fast);
    string   what;
    realtime edge_time;
    realtime change_time;
    realtime valid_time;
    int      reference;
    what = $sformatf("mode to %0s %0.3f us %0s the %0s", fast ? "fast" : "precise", (offset < 0.0 ? -offset : offset) / 1000.0,
                     offset < 0.0 ? "before" : "after", at_close ? "close" : "opening");
    if (mode !== mode_q || mode_q === fast)
      fail($sformatf("%s: mode %b and mode_q %b at the start", what, mode, mode_q));

    if (at_close) begin
      wait_open(what);
      reference = window_index;
      edge_time = open_time[reference] + window_cycles(window_fast[reference]) * CLK_PERIOD;
    end else begin
      wait_valid(what);
      valid_time = valid_rise_time;
      edge_time  = valid_time + 3.0 * CLK_PERIOD;
    end
    if (edge_time + offset < $realtime) begin
      fail($sformatf("%s: edge at %0.3f us already passed", what, edge_time / 1000.0));
      return;
    end
    #(edge_time + offset - $realtime);
    mode = fast;
    change_time = $realtime;
    wait_delivery_after(change_time, what);

    // the edge must have fallen where the case put it
    if (at_close) begin
      if (!closed[reference] || close_time[reference] < edge_time - 0.001 || close_time[reference] > edge_time + 0.001)
        fail($sformatf("%s: window %0d did not close at %0.3f us", what, reference, edge_time / 1000.0));
    end else begin
      reference = 0;
      for (int w = window_index; w > 0 && open_time[w] >= valid_time; w--)
        if (open_time[w] > edge_time - 0.001 && open_time[w] < edge_time + 0.001)
          reference = w;
      if (reference == 0) begin
        fail($sformatf("%s: no window opened at %0.3f us", what, edge_time / 1000.0));
        return;
      end
    end

    if (at_close && offset > 0.0) begin
      if (!delivered[reference] || delivered_count[reference] == 0)
        fail($sformatf("%s: window %0d before the change was not delivered as a reading", what, reference));
    end else if (!spoiled[reference] || delivered[reference]) begin
      fail($sformatf("%s: window %0d was not dropped", what, reference));
    end
    if (window_fast[reference + 1] !== fast)
      fail($sformatf("%s: window %0d after the change ran in mode_q %b", what, reference + 1, window_fast[reference + 1]));
    expect_last(reference + 1, 1'b0, what);
    if (count_mode !== fast)
      fail($sformatf("%s: count_mode %b after the change", what, count_mode));
  endtask

  // oscillator current scaled from one delivery on, for a number of windows
  task automatic scale_for(input real scale, input int windows, input bit fault, input string what);
    int first;
    wait_delivery(what);
    current_scale = scale;
    first = last_window + 1;
    for (int k = 0; k < windows; k++) begin
      wait_delivery(what);
      expect_last(first + k, fault, what);
    end
    current_scale = 1.0;
    wait_delivery({what, ", recovered"});
    expect_last(first + windows, 1'b0, {what, ", recovered"});
  endtask

  // oscillator stopping inside a window, restarted after its delivery
  task automatic stop_case(input realtime after_open, input string what);
    int reference;
    wait_open(what);
    reference = window_index;
    #(open_time[reference] + after_open - $realtime);
    current_scale = 0.0;
    wait_delivery(what);
    expect_last(reference, 1'b1, what);
    current_scale = 1.0;
    wait_delivery({what, ", restarted"});
    expect_last(reference + 1, 1'b0, {what, ", restarted"});
  endtask

  // core_ok low inside a window
  // The first reading must come from a window that opened CORE_SETTLE + 3 cycles after core_ok
  // returned, and every earlier window must deliver the fault code.
  task automatic core_case(input realtime after_open, input realtime low_time, input bit next_fault, input string what);
    int      reference;
    realtime rise_time;
    wait_open(what);
    reference = window_index;
    #(open_time[reference] + after_open - $realtime);
    core_ok = 1'b0;
    #(low_time);
    core_ok = 1'b1;
    rise_time = $realtime;
    wait_delivery_after(rise_time + (CORE_SETTLE + 3) * CLK_PERIOD, what);
    if (!delivered[reference] || delivered_count[reference] != 0)
      fail($sformatf("%s: window %0d was not delivered with the fault code", what, reference));
    for (int w = reference + 1; w < last_window; w++)
      if (!delivered[w] || delivered_count[w] != 0)
        fail($sformatf("%s: window %0d opened %0.3f us after core_ok returned and was not a fault code", what, w,
                       (open_time[w] - rise_time) / 1000.0));
    if (next_fault && last_window == reference + 1)
      fail($sformatf("%s: window %0d opened %0.3f us after core_ok returned and gave a reading", what, last_window,
                     (open_time[last_window] - rise_time) / 1000.0));
    if (!next_fault && last_window != reference + 1)
      fail($sformatf("%s: window %0d after the dip did not give a reading", what, reference + 1));
    expect_last(last_window, 1'b0, {what, ", recovered"});
  endtask

  // mode glitch inside a window
  task automatic glitch_case(input realtime after_open, input realtime length, input string what);
    int reference;
    wait_open(what);
    reference = window_index;
    #(open_time[reference] + after_open - $realtime);
    mode = ~mode;
    #(length);
    mode = ~mode;
    wait_delivery(what);
    if (delivered[reference])
      fail($sformatf("%s: window %0d was delivered", what, reference));
    expect_last(reference + 1, 1'b0, what);
    if (count_mode !== mode)
      fail($sformatf("%s: count_mode %b after the glitch", what, count_mode));
  endtask

  // watchdog
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "logic_tb: watchdog, bench not finished after %0.0f us with %0d failures", TIME_LIMIT / 1000.0, failures);
  end

  integer seed = 1357;

  initial begin
    real temps_fast[];
    real temps_precise[];
    realtime offsets[];

    // reset
    #1100.0;
    rst_n = 1'b0;
    #3000.0;
    rst_n        = 1'b1;
    move_checked = move_time;
    tracking     = 1'b1;
    wait_delivery("first conversion");
    expect_last(1, 1'b0, "first conversion");

    // fast mode across temperature and trim
    temps_fast = '{-20.0, -5.0, 10.0, 30.0, 50.0, 70.0, 90.0, 105.0};
    sweep(temps_fast, 2);
    temp_c = 30.0;
    for (int code = 1; code < 4; code++) begin
      wait_delivery("trim");
      trim = code;
      wait_delivery($sformatf("trim %0d", code));
      expect_last(last_window, 1'b0, $sformatf("trim %0d", code));
    end
    for (int k = 0; k < 6; k++) begin
      wait_delivery("random point");
      temp_c = -20.0 + 125.0 * ($unsigned($random(seed)) % 1000) / 999.0;
      trim   = $unsigned($random(seed)) % 4;
      wait_delivery($sformatf("%0.1f C trim %0d", temp_c, trim));
      expect_last(last_window, 1'b0, $sformatf("%0.1f C trim %0d", temp_c, trim));
    end
    wait_delivery("back to trim 0");
    trim   = 2'd0;
    temp_c = 30.0;

    // precise mode across temperature
    set_mode(1'b0);
    temps_precise = '{-20.0, 0.0, 30.0, 70.0, 105.0};
    sweep(temps_precise, 1);
    wait_delivery("back to 30 C");
    temp_c = 30.0;

    // mode changes near the gate edges, both directions
    offsets = '{-2500.0, -300.0, -5.0, 5.0, 300.0, 2500.0};
    foreach (offsets[i]) begin
      mode_case(1'b1, offsets[i], 1'b1);
      mode_case(1'b1, offsets[i], 1'b0);
      mode_case(1'b0, offsets[i], 1'b1);
      mode_case(1'b0, offsets[i], 1'b0);
    end

    // A change more than about 3 us after the close can miss the next boundary, and one more than
    // 3 us before the opening falls into the drain, so the random offsets stay within 2.5 us.
    for (int k = 0; k < 16; k++) begin
      realtime offset;
      offset = 1.0 + ($unsigned($random(seed)) % 2500);
      if ($random(seed) & 1)
        offset = -offset;
      mode_case($random(seed) & 1, offset, mode_q === 1'b0);
    end
    glitch_case(2000.0e3, 400.0, "0.4 us mode glitch in a precise window");
    set_mode(1'b1);
    glitch_case(100.0e3, 400.0, "0.4 us mode glitch in a fast window");

    // dead, slow and stopping oscillator, fast mode
    scale_for(0.0, 2, 1'b1, "fast, dead oscillator");
    scale_for(0.15, 1, 1'b1, "fast, 0.38 MHz");
    scale_for(0.25, 1, 1'b0, "fast, 0.63 MHz");
    stop_case(100.0e3, "fast, stop mid-window");
    stop_case(239.5e3, "fast, stop 0.5 us before the close");

    // core_ok falls and dips, fast mode
    core_case(100.0e3, 130.0e3, 1'b1, "core_ok low from 100 to 230 us");
    core_case(120.2e3, 0.3e3, 1'b0, "0.3 us core_ok dip mid-window");
    core_case(184.45e3, 0.3e3, 1'b1, "core_ok back 55.25 us before the close");
    core_case(177.45e3, 0.3e3, 1'b0, "core_ok back 62.25 us before the close");
    core_case(50.0e3, 400.0e3, 1'b1, "core_ok low for 400 us");

    // the same in precise mode
    set_mode(1'b0);
    scale_for(0.0, 1, 1'b1, "precise, dead oscillator");
    scale_for(0.3, 1, 1'b1, "precise, 0.38 MHz");
    scale_for(0.5, 1, 1'b0, "precise, 0.63 MHz");
    stop_case(2000.0e3, "precise, stop mid-window");
    core_case(2000.0e3, 100.0e3, 1'b0, "core_ok low for 100 us in a precise window");

    // the last window must still be delivered
    wait_delivery("final window");

    $display("logic_tb: %0d windows, %0d deliveries, %0d readings, %0d fault codes, %0.1f ms simulated",
             window_index, deliveries, readings, fault_codes, $realtime / 1.0e6);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
