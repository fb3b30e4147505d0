`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        comp;
  logic        osc_en;
  logic [4:0]  fcode;
  logic [10:0] count;
  logic        busy, done, range_err;
  real         i_out, q_out;
  int          unknowns = 0;
  int          wrong_values = 0;
  bit          watching = 1'b0;

  trim_sar sar (
    .clk, .rst_n, .start, .comp, .osc_en, .fcode, .count, .busy, .done, .range_err
  );

  qosc_model oscillator (
    .en(osc_en), .fcode, .f12_hz(2.0e6), .b(20.0), .alpha(0.7), .tdelay_ns(20.0),
    .eps(0.12), .amp(4.0), .a0(0.2), .tstart_us(5.0), .top_code(31), .chatter_every(0), .comp, .i_out, .q_out
  );

  wire [20:0] outputs = {osc_en, fcode, count, busy, done, range_err};

  task automatic check_known(input string when);
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= 5)
        $display("unknown output %s: osc_en=%b fcode=%b count=%b busy=%b done=%b range_err=%b",
                 when, osc_en, fcode, count, busy, done, range_err);
    end
  endtask

  task automatic check_reset(input string when);
    check_known(when);
    if (outputs !== '0) begin
      wrong_values++;
      $display("outputs %s are %b, expected all zero", when, outputs);
    end
  endtask

  always @(negedge clk)
    if (watching)
      check_known("while running");

  // clock starts well after reset is asserted
  initial begin
    #200;
    forever #25 clk = ~clk;
  end

  initial begin
    // asynchronous reset with no clock edge yet
    #5 rst_n = 1'b0;
    #1 check_reset("right after reset, before any clock edge");
    @(posedge clk) #1 check_reset("at the first clock edge in reset");
    repeat (3) @(negedge clk);
    check_reset("after clock edges in reset");

    // idle after release
    rst_n = 1'b1;
    watching = 1'b1;
    repeat (20) @(negedge clk);
    check_reset("idle after reset release");

    // a whole trim
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge done);
    repeat (5) @(negedge clk);

    // reset in the middle of a window
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3000) @(negedge clk);
    #10 rst_n = 1'b0;
    #1 check_reset("right after reset during a trim");
    repeat (3) @(negedge clk);
    check_reset("in reset after a trim was stopped");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wrong_values = %0d", wrong_values);
    $finish(0);
  end

  initial begin
    #3_000_000;
    $display("error: reset test did not finish");
    $fatal(1);
  end

endmodule
