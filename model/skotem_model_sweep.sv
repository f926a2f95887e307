`timescale 1ns/1ps

// temperature sweep of the model in steady fast mode, then steady precise mode
// writes "mode temp_c f_hz count interval_us" a conversion, the interval being from the last valid
// +cal=N first holds 30 C for N conversions in each mode and writes "mode count" a conversion to
// model_cal.txt, the counts a calibration averages
module skotem_model_sweep;

  localparam real FIRST_C = -20.0;
  localparam real LAST_C  = 105.0;

  // +step=C sets the temperature step, 1 C unless given
  real step_c = 1.0;
  int  cal_conversions = 0;
  localparam real CAL_C = 30.0;

  real         temp_c        = FIRST_C;
  real         current_scale = 1.0;
  logic        clk_ref       = 1'b0;
  logic        rst_n         = 1'b0;
  logic        mode          = 1'b1;
  logic [1:0]  trim          = 2'd0;
  logic        core_ok       = 1'b1;
  logic        mode_q;
  logic [15:0] count;
  logic        count_mode;
  logic        valid;
  logic        osc_clk;
  real         f_hz;

  skotem_model dut (.*);

  always #500.0 clk_ref = ~clk_ref;

  int      handle;
  int      cal_handle;
  realtime last_valid;
  real     window_f_hz;

  // frequency at the middle of each window, where the temperature is steady
  always @(posedge dut.ctrl.gate) begin
    #100000.0;
    window_f_hz = f_hz;
  end

  task automatic next_valid();
    do @(posedge clk_ref); while (valid !== 1'b1);
  endtask

  // one conversion at each temperature, the temperature set just after the previous valid
  task automatic sweep(input logic fast);
    mode = fast;
    do next_valid(); while (count_mode !== fast);
    next_valid();
    if (cal_conversions > 0) begin
      temp_c = CAL_C;
      next_valid();
      for (int n = 0; n < cal_conversions; n++) begin
        next_valid();
        $fdisplay(cal_handle, "%s %0d", fast ? "fast" : "precise", count);
      end
    end
    for (real celsius = FIRST_C; celsius <= LAST_C + 0.001; celsius += step_c) begin
      temp_c = celsius;
      last_valid = $realtime;
      next_valid();
      if (count_mode !== fast)
        $fatal(1, "skotem_model_sweep: mode left %b at %g C", fast, celsius);
      $fdisplay(handle, "%s %0.1f %0.6e %0d %0.3f", fast ? "fast" : "precise", celsius, window_f_hz, count,
                ($realtime - last_valid) / 1000.0);
    end
  endtask

  initial begin
    if ($value$plusargs("step=%f", step_c) && !(step_c > 0.0))
      $fatal(1, "skotem_model_sweep: step must be positive");
    if ($value$plusargs("cal=%d", cal_conversions)) begin
      if (cal_conversions < 1)
        $fatal(1, "skotem_model_sweep: cal must be at least 1");
      cal_handle = $fopen("model_cal.txt", "w");
      $fdisplay(cal_handle, "mode count");
    end
    handle = $fopen("model_sweep.txt", "w");
    $fdisplay(handle, "mode temp_c f_hz count interval_us");
    #2300.0 rst_n = 1'b1;
    sweep(1'b1);
    sweep(1'b0);
    $fclose(handle);
    if (cal_conversions > 0)
      $fclose(cal_handle);
    $finish;
  end

  // watchdog, one fast and one precise conversion a step with room to spare
  initial begin
    #1.0;
    #((3.0 + cal_conversions + (LAST_C - FIRST_C) / step_c) * 2.0 * 4.3e6);
    $fatal(1, "skotem_model_sweep: time limit");
  end

endmodule
