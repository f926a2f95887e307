`timescale 1ns/1ps

module test_osc_stop;

  ctrl_bench bench();

  int index;

  task automatic stop_in_window(input realtime delay, input bit level, input string what);
    @(bench.window_opened);
    #(delay);
    wait (bench.osc_clk === level);
    bench.osc_run = 1'b0;
    index = bench.window_index;
    bench.wait_results(1);
    if (bench.result_window[bench.result_count.size() - 1] != index)
      bench.fail($sformatf("%s: no result for window %0d", what, index));
    bench.expect_fault(bench.result_count.size() - 1, what);
    bench.osc_run = 1'b1;
    bench.wait_results(2);
    bench.expect_reading(bench.result_count.size() - 1, {what, ", restarted"});
  endtask

  initial begin
    bench.mode = 1'b1;
    bench.apply_reset();
    bench.wait_results(2);
    bench.expect_reading(0, "before stop");
    bench.expect_reading(1, "before stop");

    stop_in_window(100.0e3, 1'b0, "stopped low mid-window");
    stop_in_window(100.0e3, 1'b1, "stopped high mid-window");
    stop_in_window(238.8e3, 1'b0, "stopped low 1 us before close");
    stop_in_window(239.3e3, 1'b1, "stopped high 0.5 us before close");

    bench.finish("test_osc_stop");
  end

endmodule
