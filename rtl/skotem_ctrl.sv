`timescale 1ns/1ps

module skotem_ctrl #(
  parameter int WINDOW_FAST       = 240,
  parameter int WINDOW_PRECISE    = 3984,
  parameter int MODE_SETTLE       = 8,
  parameter int CORE_SETTLE       = 64,
  parameter int ECHO_TIMEOUT      = 6,
  // floor of 0.5 osc_clk edges per clk_ref cycle
  parameter int MIN_COUNT_FAST    = WINDOW_FAST / 2,
  parameter int MIN_COUNT_PRECISE = WINDOW_PRECISE / 2
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        mode,
  input  logic        core_ok,
  input  logic        osc_clk,
  output logic        mode_q,
  output logic [15:0] count,
  output logic        count_mode,
  output logic        valid
);

  localparam int WINDOW_MAX   = (WINDOW_FAST > WINDOW_PRECISE) ? WINDOW_FAST : WINDOW_PRECISE;
  localparam int TIMER_WIDTH  = $clog2(WINDOW_MAX);
  localparam int SETTLE_WIDTH = $clog2(CORE_SETTLE + 1);
  localparam int START_CYCLES = CORE_SETTLE + 3;
  localparam int CLEAR_CYCLES = 2;
  // the mode flag needs two cycles through its synchroniser after the close
  localparam int DRAIN_MIN    = 2;

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    DRAIN
  } state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic                   gate;
  logic                   clear;
  logic                   core_fault;
  logic                   echo_seen;

  // reset synchroniser
  logic reset_meta, reset_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // input synchronisers
  logic mode_meta, mode_sync, mode_last;
  logic echo_meta, echo;
  logic enable;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      mode_meta <= 1'b0;
      mode_sync <= 1'b0;
      mode_last <= 1'b0;
      echo_meta <= 1'b0;
      echo      <= 1'b0;
    end else begin
      mode_meta <= mode;
      mode_sync <= mode_meta;
      mode_last <= mode_sync;
      echo_meta <= enable;
      echo      <= echo_meta;
    end
  end

  // core_ok clears its synchroniser directly, so a dip shorter than a clk_ref period is still seen
  logic core_clear_n, core_meta, core_sync;

  assign core_clear_n = reset_n & core_ok;

  always_ff @(posedge clk_ref or negedge core_clear_n) begin
    if (!core_clear_n) begin
      core_meta <= 1'b0;
      core_sync <= 1'b0;
    end else begin
      core_meta <= 1'b1;
      core_sync <= core_meta;
    end
  end

  // core settle count
  logic [SETTLE_WIDTH-1:0] core_settle;
  logic                    core_ready;

  assign core_ready = (core_settle == SETTLE_WIDTH'(CORE_SETTLE));

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      core_settle <= '0;
    else if (!core_sync)
      core_settle <= '0;
    else if (!core_ready)
      core_settle <= core_settle + 1'b1;
  end

  // mode change catcher
  // the flag is set asynchronously, so a mode glitch between two clk_ref edges still spoils the window
  // it has no reset of its own because it is cleared on every clk_ref edge while the sequencer is idle
  logic mode_event, mode_caught, caught_meta, caught_sync;

  assign mode_event = gate & (mode ^ mode_q);

  always_ff @(posedge clk_ref or posedge mode_event) begin
    if (mode_event)
      mode_caught <= 1'b1;
    else if (state == IDLE)
      mode_caught <= 1'b0;
  end

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      caught_meta <= 1'b0;
      caught_sync <= 1'b0;
    end else begin
      caught_meta <= mode_caught;
      caught_sync <= caught_meta;
    end
  end

  // conversion sequencer
  logic                   mode_pending;
  logic [TIMER_WIDTH-1:0] window_last;
  logic [15:0]            min_count;
  logic [15:0]            edge_count;
  logic                   count_low;
  logic                   drain_done;
  logic                   fault;

  assign mode_pending = (mode_sync != mode_q) && (mode_sync == mode_last);
  assign window_last  = mode_q ? TIMER_WIDTH'(WINDOW_FAST - 1) : TIMER_WIDTH'(WINDOW_PRECISE - 1);
  assign min_count    = mode_q ? 16'(MIN_COUNT_FAST) : 16'(MIN_COUNT_PRECISE);
  assign count_low    = (edge_count < min_count);
  assign drain_done   = (timer >= TIMER_WIDTH'(DRAIN_MIN))
                        && (!echo || !echo_seen || timer == TIMER_WIDTH'(ECHO_TIMEOUT));
  assign fault        = core_fault || !echo_seen || echo || count_low;

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      timer      <= TIMER_WIDTH'(START_CYCLES);
      gate       <= 1'b0;
      clear      <= 1'b1;
      core_fault <= 1'b0;
      echo_seen  <= 1'b0;
      mode_q     <= 1'b0;
      count      <= '0;
      count_mode <= 1'b0;
      valid      <= 1'b0;
    end else begin
      valid <= 1'b0;

      case (state)
        IDLE: begin
          if (timer != 0) begin
            // release the counter one cycle ahead of the gate
            clear <= (timer > 1);
            timer <= timer - 1'b1;
          end else if (mode_pending) begin
            mode_q <= mode_sync;
            clear  <= 1'b1;
            timer  <= TIMER_WIDTH'(MODE_SETTLE - 1);
          end else begin
            state      <= OPEN;
            gate       <= 1'b1;
            timer      <= window_last;
            core_fault <= !core_ready;
            echo_seen  <= 1'b0;
          end
        end

        OPEN: begin
          if (!core_sync)
            core_fault <= 1'b1;
          if (echo)
            echo_seen <= 1'b1;
          if (timer != 0) begin
            timer <= timer - 1'b1;
          end else begin
            state <= DRAIN;
            gate  <= 1'b0;
          end
        end

        DRAIN: begin
          // timer counts up here, cycles since the gate closed
          if (!core_sync)
            core_fault <= 1'b1;
          if (drain_done) begin
            // echo low after it was seen high means the osc_clk side has stopped counting
            if (!caught_sync) begin
              valid      <= 1'b1;
              count      <= fault ? 16'd0 : edge_count;
              count_mode <= mode_q;
            end
            state <= IDLE;
            clear <= 1'b1;
            timer <= TIMER_WIDTH'(CLEAR_CYCLES);
          end else begin
            timer <= timer + 1'b1;
          end
        end

        default: begin
          state <= IDLE;
          gate  <= 1'b0;
          clear <= 1'b1;
          timer <= TIMER_WIDTH'(CLEAR_CYCLES);
        end
      endcase
    end
  end

  // osc_clk domain
  // the clear is released only while the gate is low, so every flop it releases already has D at its reset value
  logic osc_clear_n, enable_meta;

  assign osc_clear_n = reset_n & ~clear;

  always_ff @(posedge osc_clk or negedge osc_clear_n) begin
    if (!osc_clear_n) begin
      enable_meta <= 1'b0;
      enable      <= 1'b0;
    end else begin
      enable_meta <= gate;
      enable      <= enable_meta;
    end
  end

  always_ff @(posedge osc_clk or negedge osc_clear_n) begin
    if (!osc_clear_n)
      edge_count <= '0;
    else if (enable && edge_count != 16'hffff)
      edge_count <= edge_count + 1'b1;
  end

endmodule
