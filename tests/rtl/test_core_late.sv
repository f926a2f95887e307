`timescale 1ns/1ps

module test_core_late;

  ctrl_bench bench();

  realtime release_time;
  realtime open_delay;
  int      first;

  // core_ok rise after the reset release, relative to the first gate opening
  realtime rise_offset[6] = '{-5.0e3, -70.0e3, 0.5e3, 140.0e3, 239.5e3, 0.0};
  bit      rise_fault[6]  = '{1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1};
  // core_ok rising 0.5 us before the close has not settled when the next gate opens
  bit      next_fault[6]  = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};

  initial begin
    bench.mode = 1'b1;
    bench.apply_reset();
    release_time = $realtime;
    @(bench.window_opened);
    open_delay = $realtime - release_time;
    $display("  first gate opens %0.3f us after the reset release", open_delay / 1000.0);
    bench.wait_results(1);

    // the last case starts the core 150 us after the release, as the analog start-up does
    rise_offset[5] = 150.0e3 - open_delay;

    foreach (rise_offset[k]) begin
      bench.core_ok = 1'b0;
      bench.apply_reset();
      first = bench.result_count.size();
      fork
        begin
          #(open_delay + rise_offset[k]);
          bench.core_ok = 1'b1;
        end
      join_none
      bench.wait_results(3);
      $display("  core_ok at %0.1f us after release: first window %0d (%0d edges in window), second %0d",
               (open_delay + rise_offset[k]) / 1000.0, bench.result_count[first], bench.result_edges[first],
               bench.result_count[first + 1]);
      if (rise_fault[k])
        bench.expect_fault(first, $sformatf("core_ok %0.1f us after gate open", rise_offset[k] / 1000.0));
      else
        bench.expect_count(first, 456, 1'b1, $sformatf("core_ok %0.1f us before gate open", -rise_offset[k] / 1000.0));
      if (next_fault[k])
        bench.expect_fault(first + 1, "window after core_ok rose late in the previous one");
      else
        bench.expect_count(first + 1, 456, 1'b1, "window after core_ok rose");
      bench.expect_count(first + 2, 456, 1'b1, "second window after core_ok rose");
    end

    bench.finish("test_core_late");
  end

endmodule
