`timescale 1ns/1ps

module test_normal;

  ctrl_bench bench();

  int first;

  initial begin
    bench.mode = 1'b1;
    bench.apply_reset();

    // fast mode, 1.9 MHz for 240 us
    bench.wait_results(6);
    for (int i = 0; i < 6; i++) begin
      bench.expect_reading(i, "fast 1.9 MHz");
      bench.expect_count(i, 456, 1'b1, "fast 1.9 MHz");
      if (i > 0 && bench.result_window[i] != bench.result_window[i - 1] + 1)
        bench.fail("fast windows are not back to back");
      if (i > 0 && bench.result_time[i] - bench.result_time[i - 1] > 250.0e3)
        bench.fail($sformatf("fast conversion period %0.1f us", (bench.result_time[i] - bench.result_time[i - 1]) / 1000.0));
    end

    // upper end of the range, 2.97 MHz
    bench.osc_mhz = 2.9731;
    bench.wait_results(1);
    first = bench.result_count.size();
    bench.wait_results(3);
    for (int i = first; i < first + 3; i++)
      bench.expect_count(i, 714, 1'b1, "fast 2.97 MHz");

    // precise mode, 0.95 MHz for 3984 us
    bench.osc_mhz = 1.9;
    bench.mode = 1'b0;
    wait (bench.mode_q === 1'b0);
    first = bench.result_count.size();
    bench.wait_results(2);
    for (int i = first; i < first + 2; i++)
      bench.expect_count(i, 3785, 1'b0, "precise 0.95 MHz");

    // back to fast
    bench.mode = 1'b1;
    wait (bench.mode_q === 1'b1);
    first = bench.result_count.size();
    bench.wait_results(2);
    for (int i = first; i < first + 2; i++)
      bench.expect_count(i, 456, 1'b1, "fast again");

    for (int i = 0; i < bench.result_count.size(); i++)
      $display("  window %0d mode %b count %0d edges %0d", bench.result_window[i], bench.result_mode[i],
               bench.result_count[i], bench.result_edges[i]);
    bench.finish("test_normal");
  end

endmodule
