`timescale 1ns/1ps

module test_mode_change;

  ctrl_bench bench();

  int index;

  function automatic int expected(input bit fast);
    return fast ? 456 : 3785;
  endfunction

  function automatic realtime window_length(input bit fast);
    return (fast ? 240.0 : 3984.0) * 1000.0;
  endfunction

  // toggle the pin at offset from the close of the next window
  task automatic change_near_close(input realtime offset, input string what);
    bit old_mode;
    old_mode = bench.mode_q;
    @(bench.window_opened);
    index = bench.window_index;
    if (offset < 0.0) begin
      #(window_length(old_mode) + offset);
    end else begin
      @(bench.window_closed);
      #(offset);
    end
    bench.mode = ~old_mode;
    bench.wait_window(index + 1);
    if (offset < 0.0) begin
      bench.expect_dropped(index, what);
    end else begin
      bench.expect_count(bench.result_of(index), expected(old_mode), old_mode, what);
    end
    bench.expect_count(bench.result_of(index + 1), expected(~old_mode), ~old_mode, {what, ", next window"});
  endtask

  // toggle the pin at offset from the opening of the next window
  task automatic change_near_open(input realtime offset, input string what);
    bit old_mode;
    old_mode = bench.mode_q;
    // the counter clear is released one clk_ref cycle before the gate opens
    @(negedge bench.dut.clear);
    index = bench.window_index + 1;
    #(1000.0 + offset);
    bench.mode = ~old_mode;
    bench.wait_window(index + 1);
    bench.expect_dropped(index, what);
    bench.expect_count(bench.result_of(index + 1), expected(~old_mode), ~old_mode, {what, ", next window"});
  endtask

  initial begin
    bench.mode = 1'b1;
    bench.apply_reset();
    bench.wait_results(1);
    bench.expect_count(0, 456, 1'b1, "fast before changes");

    change_near_close(-2.5e3, "fast to precise 2.5 us before close");
    change_near_close(-2.5e3, "precise to fast 2.5 us before close");
    change_near_close(-0.3e3, "fast to precise 0.3 us before close");
    change_near_close(-0.3e3, "precise to fast 0.3 us before close");
    change_near_close(0.3e3, "fast to precise 0.3 us after close");
    change_near_close(0.3e3, "precise to fast 0.3 us after close");
    change_near_close(2.5e3, "fast to precise 2.5 us after close");
    change_near_close(2.5e3, "precise to fast 2.5 us after close");
    change_near_open(-0.3e3, "fast to precise 0.3 us before open");
    change_near_open(-0.3e3, "precise to fast 0.3 us before open");
    change_near_open(0.3e3, "fast to precise 0.3 us after open");
    change_near_open(0.3e3, "precise to fast 0.3 us after open");

    for (int i = 0; i < bench.result_count.size(); i++)
      $display("  window %0d mode %b count %0d", bench.result_window[i], bench.result_mode[i], bench.result_count[i]);
    bench.finish("test_mode_change");
  end

endmodule
