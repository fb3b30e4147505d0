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

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, DECIDE} phase_t;

  phase_t      phase;
  logic [11:0] timer;
  logic [10:0] edges;
  logic [4:0]  trial;
  logic        upper;
  logic        start_last;
  logic        comp_meta, comp_sync, comp_last;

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
  wire start_request = start & ~start_last;

  // The upper code is nearer when |edges - 400| < |count - 400|, that is when
  // edges - count and edges + count - 800 have opposite signs. This avoids two
  // absolute values and does not rely on the counts rising with the code.
  wire [11:0] pair_sum = edges + count;
  wire upper_nearer = (edges > count) ? (pair_sum < 12'(2 * TARGET)) : (edges < count) && (pair_sum > 12'(2 * TARGET));

  // code 0 still fast or code 31 still slow
  wire out_of_range = (fcode == 5'd0 && edges > TARGET) || (fcode == 5'd31 && edges < TARGET);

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
            fcode <= (edges > TARGET ? fcode & ~trial : fcode) | (trial >> 1);
            trial <= trial >> 1;

          // search result, then its upper neighbour
          end else begin
            range_err <= range_err | out_of_range;
            if (!upper) begin
              count <= edges;
              if (fcode == 5'd31) begin
                done <= 1'b1;
                phase <= IDLE;
              end else begin
                fcode <= fcode + 1'b1;
                upper <= 1'b1;
              end
            end else begin
              if (upper_nearer)
                count <= edges;
              else
                fcode <= fcode - 1'b1;
              done <= 1'b1;
              phase <= IDLE;
            end
          end
        end
      endcase
    end

endmodule
