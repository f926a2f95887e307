`timescale 1ns/1ps

// Real-number model of the analog macro: PTAT core, output mirror and relaxation oscillator.
//
//   I_U(T)  = table from the core's operating points every 5 C, interpolated linearly
//   I_ramp  = k_mode (1 + trim / 8) I_U(T)
//   T_osc   = C V_REF / I_ramp + t_o,mode      that is  f = k I_U / (C V_REF) (1 - f t_o)
//
// The parameter file holds one "key value" a line, and the table as "iu temp_c amps" lines in
// rising temperature. It is written by benches/model.py from block simulations at one corner.
module skotem_osc_model #(
  parameter PARAM_FILE = "model_params.txt"
) (
  input  real        temp_c,
  input  logic       enable,
  input  real        current_scale,
  input  logic       mode_q,
  input  logic [1:0] trim,
  output logic       osc_clk,
  output real        f_hz
);

  localparam int TABLE_MAX = 256;

  real iu_temp [TABLE_MAX];
  real iu_amps [TABLE_MAX];
  int  iu_points = 0;

  real c_farad;
  real vref_volt;
  real k_fast;
  real k_precise;
  real trim_step;
  real t_o_fast;
  real t_o_precise;
  real pulse_s;

  // parameter file
  initial begin : load
    int    handle, fields;
    string line;
    logic [8*16-1:0] key;
    real   first, second;
    int    seen;

    seen = 0;
    handle = $fopen(PARAM_FILE, "r");
    if (handle == 0)
      $fatal(1, "skotem_osc_model: cannot open %s", PARAM_FILE);
    while ($fgets(line, handle) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      fields = $sscanf(line, "%s %g %g", key, first, second);
      if (fields < 2 || (key == "iu") != (fields == 3))
        $fatal(1, "skotem_osc_model: bad line in %s: %s", PARAM_FILE, line);
      case (key)
        "iu": begin
          if (iu_points == TABLE_MAX || (iu_points > 0 && first <= iu_temp[iu_points - 1]) || second <= 0.0)
            $fatal(1, "skotem_osc_model: iu table full, not rising or not positive at %g C", first);
          iu_temp[iu_points] = first;
          iu_amps[iu_points] = second;
          iu_points++;
        end
        "c_farad":     begin c_farad     = first; seen |= 1;   end
        "vref_volt":   begin vref_volt   = first; seen |= 2;   end
        "k_fast":      begin k_fast      = first; seen |= 4;   end
        "k_precise":   begin k_precise   = first; seen |= 8;   end
        "trim_step":   begin trim_step   = first; seen |= 16;  end
        "t_o_fast":    begin t_o_fast    = first; seen |= 32;  end
        "t_o_precise": begin t_o_precise = first; seen |= 64;  end
        "pulse_s":     begin pulse_s     = first; seen |= 128; end
        default: $fatal(1, "skotem_osc_model: unknown key %s in %s", key, PARAM_FILE);
      endcase
    end
    $fclose(handle);
    if (seen != 255 || iu_points < 2)
      $fatal(1, "skotem_osc_model: %s lacks a parameter or the iu table", PARAM_FILE);
  end

  function automatic real unit_current(input real celsius);
    int k;
    k = 0;
    while (k < iu_points - 2 && celsius > iu_temp[k + 1])
      k++;
    return iu_amps[k] + (iu_amps[k + 1] - iu_amps[k]) * (celsius - iu_temp[k]) / (iu_temp[k + 1] - iu_temp[k]);
  endfunction

  function automatic real frequency(input real celsius, input logic fast, input logic [1:0] code,
                                    input real scale);
    real ramp_current, overhead;
    ramp_current = (fast ? k_fast : k_precise) * (1.0 + trim_step * code) * scale * unit_current(celsius);
    overhead     = fast ? t_o_fast : t_o_precise;
    if (ramp_current <= 0.0)
      return 0.0;
    return 1.0 / (c_farad * vref_volt / ramp_current + overhead);
  endfunction

  always @*
    f_hz = (iu_points < 2 || !enable) ? 0.0 : frequency(temp_c, mode_q, trim, current_scale);

  // osc_clk: a reset pulse at the end of each ramp
  // The period is taken anew at every edge, so a change of mode or temperature acts on the next ramp.
  real period_ns;

  initial begin
    osc_clk = 1'b0;
    #0.001;
    forever begin
      wait (enable && f_hz > 0.0);
      period_ns = 1.0e9 / f_hz;
      #(period_ns - 1.0e9 * pulse_s);
      if (enable && f_hz > 0.0) begin
        osc_clk = 1'b1;
        #(1.0e9 * pulse_s);
        osc_clk = 1'b0;
      end
    end
  end

endmodule

// the macro as the power manager sees it: the analog model and the controller
module skotem_model #(
  parameter        PARAM_FILE     = "model_params.txt",
  parameter int    WINDOW_FAST    = 240,
  parameter int    WINDOW_PRECISE = 3984,
  parameter int    CORE_SETTLE    = 64
) (
  input  real         temp_c,
  input  real         current_scale,
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        mode,
  input  logic [1:0]  trim,
  input  logic        core_ok,
  output logic        mode_q,
  output logic [15:0] count,
  output logic        count_mode,
  output logic        valid,
  output logic        osc_clk,
  output real         f_hz
);

  skotem_osc_model #(
    .PARAM_FILE (PARAM_FILE)
  ) analog (
    .temp_c        (temp_c),
    .enable        (core_ok),
    .current_scale (current_scale),
    .mode_q        (mode_q),
    .trim          (trim),
    .osc_clk       (osc_clk),
    .f_hz          (f_hz)
  );

  skotem_ctrl #(
    .WINDOW_FAST    (WINDOW_FAST),
    .WINDOW_PRECISE (WINDOW_PRECISE),
    .CORE_SETTLE    (CORE_SETTLE)
  ) ctrl (.*);

endmodule
