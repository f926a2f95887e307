`timescale 1ns/1ps

module test_dead_osc;

  ctrl_bench bench();

  int first;
  int index;

  initial begin
    bench.mode    = 1'b1;
    bench.osc_run = 1'b0;
    bench.apply_reset();

    // stopped low from reset
    bench.wait_results(3);
    for (int i = 0; i < 3; i++)
      bench.expect_fault(i, "oscillator stopped low");

    // mode change just before the close is still caught although no echo has to be awaited
    @(bench.window_opened);
    index = bench.window_index;
    #239.7e3;
    bench.mode = 1'b0;
    bench.wait_window(index + 1);
    bench.expect_dropped(index, "oscillator stopped, mode change 0.3 us before close");
    bench.expect_fault(bench.result_of(index + 1), "oscillator stopped, precise window after the change");
    bench.mode = 1'b1;
    wait (bench.mode_q === 1'b1);

    // stopped high
    bench.osc_run = 1'b1;
    wait (bench.osc_clk === 1'b1);
    bench.osc_run = 1'b0;
    bench.wait_results(1);
    first = bench.result_count.size();
    bench.wait_results(3);
    for (int i = first; i < first + 3; i++)
      bench.expect_fault(i, "oscillator stopped high");

    // precise mode
    bench.mode = 1'b0;
    wait (bench.mode_q === 1'b0);
    first = bench.result_count.size();
    bench.wait_results(1);
    bench.expect_fault(first, "oscillator stopped, precise mode");

    // restart
    bench.mode    = 1'b1;
    bench.osc_run = 1'b1;
    wait (bench.mode_q === 1'b1);
    first = bench.result_count.size();
    bench.wait_results(2);
    bench.expect_reading(first + 1, "oscillator restarted");

    bench.finish("test_dead_osc");
  end

endmodule
