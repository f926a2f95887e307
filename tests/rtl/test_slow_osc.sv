`timescale 1ns/1ps

module test_slow_osc;

  ctrl_bench bench();

  int first;

  // osc_mhz is the fast-mode rate, the precise rate is half of it
  task automatic run_rate(input real mhz, input bit fast, input int windows, input bit fault, input string what);
    bench.osc_mhz = mhz;
    if (bench.mode_q !== fast) begin
      bench.mode = fast;
      wait (bench.mode_q === fast);
    end
    // the window running at the change is skipped
    bench.wait_results(1);
    first = bench.result_count.size();
    bench.wait_results(windows);
    for (int i = first; i < first + windows; i++) begin
      if (bench.result_mode[i] !== fast)
        bench.fail($sformatf("%s: count_mode %b", what, bench.result_mode[i]));
      if (fault)
        bench.expect_fault(i, what);
      else
        bench.expect_reading(i, what);
    end
  endtask

  initial begin
    bench.mode    = 1'b1;
    bench.osc_mhz = 0.3;
    bench.apply_reset();

    // 0.3 MHz from reset
    bench.wait_results(8);
    for (int i = 0; i < 8; i++)
      bench.expect_fault(i, "0.3 MHz fast mode");

    run_rate(0.45, 1'b1, 4, 1'b1, "0.45 MHz fast mode");
    run_rate(0.55, 1'b1, 4, 1'b0, "0.55 MHz fast mode");
    run_rate(0.6, 1'b0, 2, 1'b1, "0.3 MHz precise mode");
    run_rate(0.9, 1'b0, 2, 1'b1, "0.45 MHz precise mode");
    run_rate(1.1, 1'b0, 2, 1'b0, "0.55 MHz precise mode");

    bench.finish("test_slow_osc");
  end

endmodule
