`timescale 1ns / 1ps

module model_tb;

  localparam real F12_HZ = 2.0e6;
  localparam real B = 20.0;
  localparam real ALPHA = 0.7;
  localparam real TDELAY_NS = 20.0;
  localparam real EPS = 0.12;
  localparam real AMP = 4.0;
  localparam real A0 = 0.2;
  localparam real TSTART_US = 5.0;
  localparam real PI = 3.141592653589793;

  logic       en = 1'b0;
  logic [4:0] fcode = 5'd12;
  logic       comp, chattering_comp;
  real        i_out, q_out, chattering_i, chattering_q;
  int         failures = 0;

  qosc_model oscillator (
    .en, .fcode, .f12_hz(F12_HZ), .b(B), .alpha(ALPHA), .tdelay_ns(TDELAY_NS),
    .eps(EPS), .amp(AMP), .a0(A0), .tstart_us(TSTART_US), .top_code(31), .chatter_every(0), .comp, .i_out, .q_out
  );

  // the same part at code 12 with a glitch after every third rise
  qosc_model chattering (
    .en, .fcode(5'd12), .f12_hz(F12_HZ), .b(B), .alpha(ALPHA), .tdelay_ns(TDELAY_NS),
    .eps(EPS), .amp(AMP), .a0(A0), .tstart_us(TSTART_US), .top_code(31), .chatter_every(3),
    .comp(chattering_comp), .i_out(chattering_i), .q_out(chattering_q)
  );

  realtime chatter_rises[$];
  realtime chatter_falls[$];
  always @(posedge chattering_comp) chatter_rises.push_back($realtime);
  always @(negedge chattering_comp) chatter_falls.push_back($realtime);

  function automatic int rises_between(input realtime from_ns, input realtime to_ns);
    int total = 0;
    foreach (chatter_rises[k])
      if (chatter_rises[k] >= from_ns && chatter_rises[k] <= to_ns)
        total++;
    return total;
  endfunction

  function automatic realtime first_fall_after(input realtime from_ns);
    foreach (chatter_falls[k])
      if (chatter_falls[k] > from_ns)
        return chatter_falls[k] - from_ns;
    return -1.0;
  endfunction

  function automatic real code_freq_hz(input int code);
    return F12_HZ * ((B + code) / (B + 12.0)) ** ALPHA;
  endfunction

  task automatic check(input string name, input real measured, input real expected, input real tolerance);
    if (measured - expected > tolerance || expected - measured > tolerance) begin
      failures++;
      $display("model check failed: %s = %g, expected %g +- %g", name, measured, expected, tolerance);
    end
  endtask

  // comp edge times
  realtime rises[$];
  realtime falls[$];
  always @(posedge comp) rises.push_back($realtime);
  always @(negedge comp) falls.push_back($realtime);

  // Q at each upward zero crossing of I once the amplitude has settled
  realtime kick_ns = 1.0e12;
  real q_at_i_rise[$];
  real i_last = 0.0;
  always @(i_out) begin
    if (i_last < 0.0 && i_out >= 0.0 && $realtime > kick_ns + 10000.0)
      q_at_i_rise.push_back(q_out);
    i_last = i_out;
  end

  initial begin
    realtime enable_ns, change_ns, period_ns, expected_ns;
    real sigma, amplitude;
    int first_after;

    // start-up delay: silent, then the first rise tdelay after the kick
    #1000 en = 1'b1;
    enable_ns = $realtime;
    kick_ns = enable_ns + TSTART_US * 1000.0;
    #(TSTART_US * 1000.0 - 10.0);
    check("rises before tstart", rises.size(), 0, 0);
    check("i_out before tstart", i_out, 0.0, 0.0);
    check("q_out before tstart", q_out, 0.0, 0.0);
    #2000;
    check("first rise after enable (ns)", rises[0] - enable_ns, TSTART_US * 1000.0 + TDELAY_NS, 0.002);

    // Amplitude growth at sigma = eps * 2 pi f / 2, then held at amp. The
    // outputs are sampled every 10 ns from time 0 and the kick falls on that
    // grid, so 1 ns later the outputs hold the value at kick + 2 us.
    sigma = EPS * PI * F12_HZ;
    #(kick_ns + 2001.0 - $realtime);
    amplitude = $sqrt(i_out * i_out + q_out * q_out);
    check("amplitude 2 us after kick", amplitude, A0 * $exp(sigma * 2.0e-6), 1.0e-4 * AMP);
    #8000;
    amplitude = $sqrt(i_out * i_out + q_out * q_out);
    check("amplitude 10 us after kick", amplitude, AMP, 1.0e-6 * AMP);

    // frequency and duty at code 12
    #60000;
    period_ns = 1.0e9 / F12_HZ;
    check("100 periods at code 12 (ns)", rises[100] - rises[0], 100.0 * period_ns, 0.01);
    check("high time at code 12 (ns)", falls[50] - rises[50], period_ns / 2.0, 0.002);
    // chatter: 101 rises hold 33 glitches, each 60 ns after its rise
    check("rises with chatter over 100 periods", rises_between(rises[0] - 1.0, rises[100] + 1.0), 134, 0);
    check("glitch after the third rise (ns)", first_fall_after(rises[2]), 60.0, 0.002);
    check("no glitch after the second rise (ns)", first_fall_after(rises[1]), period_ns / 2.0, 0.002);
    check("upward zero crossings of i_out seen", q_at_i_rise.size() > 100, 1, 0);
    foreach (q_at_i_rise[k])
      if (q_at_i_rise[k] < 0.99 * AMP) begin
        failures++;
        $display("model check failed: q_out is %g at an upward zero crossing of i_out, so Q does not lead I", q_at_i_rise[k]);
        break;
      end

    // code change a tenth of a cycle after an upward crossing of I; the
    // next fall must come 0.4 cycle of the new frequency later
    @(posedge comp);
    #(0.1 * period_ns - TDELAY_NS);
    change_ns = $realtime;
    fcode = 5'd31;
    first_after = falls.size();
    #20000;
    expected_ns = change_ns + 0.4 * 1.0e9 / code_freq_hz(31) + TDELAY_NS;
    check("first fall after the code change (ns)", falls[first_after], expected_ns, 0.002);
    check("period at code 31 (ns)", falls[first_after + 20] - falls[first_after], 20.0e9 / code_freq_hz(31), 0.01);

    // disable: comp low within tdelay, outputs at zero, no more edges
    en = 1'b0;
    #(TDELAY_NS + 11.0);
    check("comp after disable", comp, 0, 0);
    check("i_out after disable", i_out, 0.0, 0.0);
    first_after = rises.size();
    #5000;
    check("rises after disable", rises.size() - first_after, 0, 0);

    $display("model_failures = %0d", failures);
    $finish(0);
  end

endmodule
