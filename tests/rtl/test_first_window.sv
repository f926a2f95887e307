`timescale 1ns/1ps

module test_first_window;

  ctrl_bench bench();

  realtime release_time;
  int      first;
  int      index;

  task automatic check_cleared(input string what);
    if ({bench.mode_q, bench.count, bench.count_mode, bench.valid} !== '0)
      bench.fail($sformatf("%s: outputs not all 0 (mode_q=%b count=%h count_mode=%b valid=%b)", what,
                           bench.mode_q, bench.count, bench.count_mode, bench.valid));
  endtask

  initial begin
    // outputs known while the reset is held, before any clk_ref edge
    bench.mode  = 1'b1;
    bench.rst_n = 1'b0;
    #100.0;
    check_cleared("reset held, no clock yet");
    #2200.0;
    check_cleared("reset held");
    bench.rst_n = 1'b1;
    release_time = $realtime;

    // first window in fast mode
    wait (bench.mode_q === 1'b1);
    if (bench.valid !== 1'b0 || bench.count !== 16'd0)
      bench.fail("valid or count moved before the first window");
    bench.wait_results(1);
    $display("  first fast result %0d at %0.1f us after reset release", bench.result_count[0],
             (bench.result_time[0] - release_time) / 1000.0);
    bench.expect_count(0, 456, 1'b1, "first window after reset, fast");
    if (bench.result_window[0] != 1)
      bench.fail("first result is not from the first window");

    // first window in precise mode
    bench.mode = 1'b0;
    bench.apply_reset();
    check_cleared("after second reset");
    first = bench.result_count.size();
    index = bench.window_index + 1;
    bench.wait_results(1);
    bench.expect_count(first, 3785, 1'b0, "first window after reset, precise");
    if (bench.result_window[first] != index)
      bench.fail("first precise result is not from the first window");

    // reset during an open window drops that window
    bench.mode = 1'b1;
    wait (bench.mode_q === 1'b1);
    @(bench.window_opened);
    #120.3e3;
    index = bench.window_index;
    bench.apply_reset(1700.0);
    check_cleared("after reset in a window");
    first = bench.result_count.size();
    bench.wait_results(2);
    bench.expect_dropped(index, "reset during window");
    bench.expect_count(first, 456, 1'b1, "first window after reset in a window");
    bench.expect_count(first + 1, 456, 1'b1, "second window after reset in a window");

    bench.finish("test_first_window");
  end

endmodule
