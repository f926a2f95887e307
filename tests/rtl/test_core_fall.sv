`timescale 1ns/1ps

module test_core_fall;

  ctrl_bench bench();

  int index;

  // dip within one window: that window gives the fault code, the next window converts
  task automatic dip_in_window(input realtime delay, input realtime length, input bit next_fault, input string what);
    @(bench.window_opened);
    index = bench.window_index;
    #(delay);
    bench.core_ok = 1'b0;
    #(length);
    bench.core_ok = 1'b1;
    bench.wait_window(index + 2);
    bench.expect_fault(bench.result_of(index), what);
    if (next_fault)
      bench.expect_fault(bench.result_of(index + 1), {what, ", next window"});
    else
      bench.expect_count(bench.result_of(index + 1), 456, 1'b1, {what, ", next window"});
    bench.expect_count(bench.result_of(index + 2), 456, 1'b1, {what, ", second window"});
  endtask

  initial begin
    bench.mode = 1'b1;
    bench.apply_reset();
    bench.wait_results(2);
    bench.expect_count(0, 456, 1'b1, "core running");
    bench.expect_count(1, 456, 1'b1, "core running");

    dip_in_window(100.0e3, 3.0e3, 1'b0, "dip mid-window");
    dip_in_window(5.3e3, 1.2e3, 1'b0, "dip near the start");
    dip_in_window(150.2e3, 0.3e3, 1'b0, "0.3 us dip between clk_ref edges");
    // core_ok is back only 2.6 us before the close, too late to settle for the next window
    dip_in_window(235.4e3, 2.0e3, 1'b1, "dip near the close");

    // dip in the gap between windows leaves too little settle time for the next window
    @(bench.window_closed);
    index = bench.window_index + 1;
    #600.0;
    bench.core_ok = 1'b0;
    #2000.0;
    bench.core_ok = 1'b1;
    bench.wait_window(index + 1);
    bench.expect_fault(bench.result_of(index), "dip between windows");
    bench.expect_count(bench.result_of(index + 1), 456, 1'b1, "dip between windows, second window");

    // supply dip from one window into the next
    @(bench.window_opened);
    index = bench.window_index;
    #100.0e3;
    bench.core_ok = 1'b0;
    @(bench.window_opened);
    #150.0e3;
    bench.core_ok = 1'b1;
    bench.wait_window(index + 2);
    $display("  window %0d after the supply dip: %0d edges, delivered %0d", index + 1,
             bench.result_edges[bench.result_of(index + 1)], bench.result_count[bench.result_of(index + 1)]);
    bench.expect_fault(bench.result_of(index), "supply dip, falling window");
    bench.expect_fault(bench.result_of(index + 1), "supply dip, rising window");
    bench.expect_count(bench.result_of(index + 2), 456, 1'b1, "supply dip, window after recovery");

    // core_ok held low over several windows
    @(bench.window_opened);
    #50.0e3;
    bench.core_ok = 1'b0;
    index = bench.result_count.size();
    bench.wait_results(3);
    for (int i = index; i < index + 3; i++)
      bench.expect_fault(i, "core_ok held low");
    bench.core_ok = 1'b1;
    bench.wait_results(2);
    bench.expect_count(bench.result_count.size() - 1, 456, 1'b1, "core_ok recovered");

    bench.finish("test_core_fall");
  end

endmodule
