`timescale 1ns / 1ps

module nearer_tb;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, comp = 1'b0;
  logic        osc_en, busy, done, range_err;
  logic [4:0]  fcode;
  logic [10:0] count;
  int          wrong = 0;

  trim_sar sar (.*);

  function automatic int distance(input int value);
    return (value > 400) ? value - 400 : 400 - value;
  endfunction

  // Write the two counts straight into the idle design (no clock runs), and
  // include pairs where the upper code counts fewer edges, which the model
  // produces only when the upper code is dead.
  initial begin
    #1;
    for (int upper_count = 0; upper_count < 2048; upper_count += (upper_count >= 300 && upper_count <= 500) ? 1 : 5)
      for (int base_count = 0; base_count < 2048; base_count += (base_count >= 300 && base_count <= 500) ? 1 : 5) begin
        sar.edges = 11'(upper_count);
        sar.count = 11'(base_count);
        #1;
        if (sar.upper_nearer !== (distance(upper_count) < distance(base_count))
            || sar.keep_upper !== (upper_count >= 200 && distance(upper_count) < distance(base_count))) begin
          wrong++;
          if (wrong <= 5)
            $display("upper %0d, base %0d: upper_nearer is %b, keep_upper is %b",
                     upper_count, base_count, sar.upper_nearer, sar.keep_upper);
        end
      end

    // a bit is kept only on a running window at or below the target
    for (int edges = 0; edges < 2048; edges++) begin
      sar.edges = 11'(edges);
      #1;
      if (sar.keep_bit !== (edges >= 200 && edges <= 400)) begin
        wrong++;
        if (wrong <= 5)
          $display("edges %0d: keep_bit is %b", edges, sar.keep_bit);
      end
    end
    $display("nearer_wrong = %0d", wrong);
    $finish(0);
  end

endmodule
