`timescale 1ns / 1ps

module trim_harness;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        comp;
  logic        osc_en;
  logic [4:0]  fcode;
  logic [10:0] count;
  logic        busy, done, range_err;
  real         i_out, q_out;
  real         f12_hz, b, alpha, tdelay_ns, eps, amp, a0, tstart_us, top_code_value, chatter_value;
  int          top_code;
  int          chatter_every = 0;
  realtime     enable_ns;

  trim_sar sar (
    .clk, .rst_n, .start, .comp, .osc_en, .fcode, .count, .busy, .done, .range_err
  );

  qosc_model oscillator (
    .en(osc_en), .fcode, .f12_hz, .b, .alpha, .tdelay_ns, .eps, .amp, .a0, .tstart_us, .top_code,
    .chatter_every, .comp, .i_out, .q_out
  );

  // 20.000 MHz reference
  always #25 clk = ~clk;

  // Every model parameter must be given as +name=number. A missing or
  // malformed value stops the run, because a default would hide a broken
  // characterisation upstream.
  task automatic read_real(input string name, output real value);
    string text, rest;
    int matched;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "missing plusarg +%s=<number>", name);
    matched = $sscanf(text, "%f%s", value, rest);
    if (matched != 1 || value != value || value - value != 0.0)
      $fatal(1, "plusarg +%s=%s is not a number", name, text);
  endtask

  task automatic require(input bit condition, input string name, input string rule);
    if (!condition)
      $fatal(1, "plusarg +%s is out of range (%s)", name, rule);
  endtask

  initial begin
    read_real("f12_hz", f12_hz);
    read_real("b", b);
    read_real("alpha", alpha);
    read_real("tdelay_ns", tdelay_ns);
    read_real("eps", eps);
    read_real("amp", amp);
    read_real("a0", a0);
    read_real("tstart_us", tstart_us);
    read_real("top_code", top_code_value);
    require(f12_hz > 0.0, "f12_hz", "f12_hz > 0");
    require(b > 0.0, "b", "b > 0");
    require(alpha > 0.0, "alpha", "alpha > 0");
    require(tdelay_ns >= 0.0, "tdelay_ns", "tdelay_ns >= 0");
    require(eps > 0.0, "eps", "eps > 0");
    require(amp > 0.0, "amp", "amp > 0");
    require(a0 > 0.0 && a0 <= amp, "a0", "0 < a0 <= amp");
    require(tstart_us >= 0.0, "tstart_us", "tstart_us >= 0");
    require(top_code_value == $rtoi(top_code_value) && top_code_value >= -1.0 && top_code_value <= 31.0,
            "top_code", "an integer from -1 to 31");
    top_code = $rtoi(top_code_value);

    // chatter is optional, and off unless asked for
    if ($test$plusargs("chatter_every=")) begin
      read_real("chatter_every", chatter_value);
      require(chatter_value == $rtoi(chatter_value) && chatter_value >= 0.0 && chatter_value <= 1000.0,
              "chatter_every", "an integer from 0 to 1000");
      chatter_every = $rtoi(chatter_value);
    end

    // reset, then one start request
    #10 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  end

  always @(posedge osc_en)
    enable_ns = $realtime;

  initial begin
    @(posedge done);
    $display("code = %0d", fcode);
    $display("range_err = %0d", range_err);
    $display("count = %0d", count);
    $display("trim_us = %0.2f", ($realtime - enable_ns) / 1000.0);
    $finish(0);
  end

  initial begin
    #3_000_000;
    $display("error: trim did not finish");
    $fatal(1);
  end

endmodule
