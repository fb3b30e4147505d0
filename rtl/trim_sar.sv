`timescale 1ns / 1ps

module trim_sar #(
  parameter int STARTUP_CYCLES = 1400
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        comp,
  output logic        osc_en,
  output logic [4:0]  fcode,
  output logic [10:0] count,
  output logic        busy,
  output logic        done,
  output logic        range_err
);

  localparam int SETTLE_CYCLES = 400;
  localparam int WINDOW_CYCLES = 4000;
  localparam logic [10:0] TARGET = 11'd400;
  localparam logic [10:0] DEAD_BELOW = 11'd200;
  localparam logic [10:0] GOOD_LOW = 11'd388;
  localparam logic [10:0] GOOD_HIGH = 11'd412;

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, DECIDE} phase_t;

  phase_t      phase;
  logic [11:0] timer;
  logic [10:0] edges;
  logic [4:0]  trial;
  logic        upper;
  logic        start_last;
  logic        comp_meta, comp_sync, comp_last;
  logic [1:0]  level_cycles;
  logic        short_pulse;

  // comparator synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
      comp_last <= 1'b0;
      start_last <= 1'b0;
    end else begin
      comp_meta <= comp;
      comp_sync <= comp_meta;
      comp_last <= comp_sync;
      start_last <= start;
    end

  wire comp_rise = comp_sync & ~comp_last;
  wire comp_change = comp_sync ^ comp_last;
  wire start_request = start & ~start_last;

  // cycles since comp last changed, held at 3
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      level_cycles <= '0;
    else if (comp_change)
      level_cycles <= '0;
    else if (level_cycles != 2'd3)
      level_cycles <= level_cycles + 1'b1;

  // The upper code is nearer when |edges - 400| < |count - 400|, that is when
  // edges - count and edges + count - 800 have opposite signs. This avoids two
  // absolute values and does not rely on the counts rising with the code.
  wire [11:0] pair_sum = edges + count;
  wire upper_nearer = (edges > count) ? (pair_sum < 12'(2 * TARGET)) : (edges < count) && (pair_sum > 12'(2 * TARGET));

  // A window under half the target means the loop is not running at that
  // code. It reads as too fast, so the bit is dropped and a dead upper
  // neighbour is never kept.
  wire window_dead = (edges < DEAD_BELOW);
  wire keep_bit = (edges <= TARGET) && !window_dead;
  wire keep_upper = upper_nearer && !window_dead;

  // kept code and its count at the last window
  wire        final_lower = upper && !keep_upper;
  wire [10:0] final_count = final_lower ? count : edges;
  wire        final_bottom = final_lower ? (fcode == 5'd1) : (fcode == 5'd0);
  wire        final_top = !final_lower && (fcode == 5'd31);

  // final count more than 3 % off, a short comp pulse in the last two
  // windows, code 0 still fast or code 31 still slow
  wire final_error = (final_count < GOOD_LOW) || (final_count > GOOD_HIGH) || short_pulse
                   || (final_bottom && final_count > TARGET)
                   || (final_top && final_count < TARGET);

  assign busy = (phase != IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      edges <= '0;
      trial <= '0;
      upper <= 1'b0;
      osc_en <= 1'b0;
      fcode <= '0;
      count <= '0;
      done <= 1'b0;
      range_err <= 1'b0;
      short_pulse <= 1'b0;
    end else begin
      case (phase)
        IDLE:
          if (start_request) begin
            osc_en <= 1'b1;
            fcode <= 5'b10000;
            trial <= 5'b10000;
            upper <= 1'b0;
            done <= 1'b0;
            range_err <= 1'b0;
            short_pulse <= 1'b0;
            // the first code is applied with osc_en, so the start-up wait
            // and its settle time are one count
            timer <= 12'(STARTUP_CYCLES + SETTLE_CYCLES - 1);
            phase <= SETTLE;
          end

        SETTLE:
          if (timer != 0)
            timer <= timer - 1'b1;
          else begin
            edges <= '0;
            timer <= 12'(WINDOW_CYCLES - 1);
            phase <= WINDOW;
          end

        WINDOW: begin
          edges <= edges + 11'(comp_rise);

          // In the last two windows the code lies near 2 MHz, where every
          // half period lasts at least 4 samples. A shorter level is chatter,
          // which a count alone cannot tell from a fast part.
          if (trial == 0 && comp_change && level_cycles != 2'd3)
            short_pulse <= 1'b1;

          if (timer != 0)
            timer <= timer - 1'b1;
          else
            phase <= DECIDE;
        end

        DECIDE: begin
          timer <= 12'(SETTLE_CYCLES - 1);
          phase <= SETTLE;

          // successive approximation, one bit a window
          if (trial != 0) begin
            fcode <= (keep_bit ? fcode : fcode & ~trial) | (trial >> 1);
            trial <= trial >> 1;

          // search result, then its upper neighbour
          end else if (!upper && fcode != 5'd31) begin
            count <= edges;
            fcode <= fcode + 1'b1;
            upper <= 1'b1;
          end else begin
            count <= final_count;
            if (final_lower)
              fcode <= fcode - 1'b1;
            range_err <= final_error;
            done <= 1'b1;
            phase <= IDLE;
          end
        end
      endcase
    end

endmodule
