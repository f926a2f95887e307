`timescale 1ns/1ps

module test_mode_glitch;

  ctrl_bench bench();

  int index;
  bit watch_mode_q = 1'b0;

  always @(bench.mode_q)
    if (watch_mode_q)
      bench.fail($sformatf("mode_q changed to %b after a glitch", bench.mode_q));

  task automatic glitch();
    bench.mode = ~bench.mode;
    #400.0;
    bench.mode = ~bench.mode;
  endtask

  // glitch at offset from the opening of the next window
  task automatic glitch_in_window(input realtime offset, input string what);
    @(bench.window_opened);
    index = bench.window_index;
    #(offset);
    glitch();
    bench.wait_window(index + 1);
    bench.expect_dropped(index, what);
    bench.expect_count(bench.result_of(index + 1), bench.mode_q ? 456 : 3785, bench.mode_q, {what, ", next window"});
  endtask

  // glitch at offset from the close of the next window, outside the gate
  task automatic glitch_after_close(input realtime offset, input string what);
    @(bench.window_opened);
    index = bench.window_index;
    @(bench.window_closed);
    #(offset);
    glitch();
    bench.wait_window(index + 1);
    bench.expect_count(bench.result_of(index), 456, 1'b1, what);
    bench.expect_count(bench.result_of(index + 1), 456, 1'b1, {what, ", next window"});
  endtask

  initial begin
    bench.mode = 1'b1;
    bench.apply_reset();
    bench.wait_results(1);
    watch_mode_q = 1'b1;

    glitch_in_window(100.3e3, "fast, glitch between clk_ref edges");
    glitch_in_window(100.8e3, "fast, glitch across a clk_ref edge");
    glitch_in_window(0.3e3, "fast, glitch just after the gate opens");
    glitch_in_window(239.8e3, "fast, glitch across the close");

    // clk_ref edges 2 to 4 cycles after the close are where the next window boundary samples the pin
    for (int n = 2; n <= 4; n++)
      glitch_after_close(n * 1000.0 - 200.0, $sformatf("fast, glitch across clk_ref edge %0d after the close", n));

    watch_mode_q = 1'b0;
    bench.mode = 1'b0;
    wait (bench.mode_q === 1'b0);
    bench.wait_results(1);
    watch_mode_q = 1'b1;
    glitch_in_window(2000.3e3, "precise, glitch between clk_ref edges");

    bench.finish("test_mode_glitch");
  end

endmodule
