`timescale 1ns / 1ps

module qosc_model (
  input  logic       en,
  input  logic [4:0] fcode,
  input  real        f12_hz,
  input  real        b,
  input  real        alpha,
  input  real        tdelay_ns,
  input  real        eps,
  input  real        amp,
  input  real        a0,
  input  real        tstart_us,
  input  int         top_code,    // highest code at which the loop runs: 31 for a
                                  // sound part, lower for dead upper codes, -1 for none
  input  int         chatter_every,  // a glitch after every Nth rise of comp, 0 for none
  output logic       comp,
  output real        i_out,
  output real        q_out
);

  localparam realtime SAMPLE_NS = 10.0;
  localparam real TWO_PI = 6.283185307179586;
  localparam realtime CHATTER_NS = 60.0;

  // oscillator state, valid from last_ns while running
  logic    comp_clean = 1'b0;
  logic    glitch = 1'b0;
  logic    running;
  real     freq_hz;
  real     turns;
  longint  half_cycles;
  real     log_gain;
  realtime last_ns;

  // the loop runs while enabled at a code that it can hold
  wire alive = (en === 1'b1) && ($signed({27'd0, fcode}) <= top_code);

  function automatic real code_freq_hz(input logic [4:0] code);
    return f12_hz * ((b + code) / (b + 12.0)) ** alpha;
  endfunction

  function automatic real log_gain_at(input realtime now_ns);
    real grown;
    grown = log_gain + eps * TWO_PI * freq_hz / 2.0 * (now_ns - last_ns) * 1.0e-9;
    return (grown < $ln(amp / a0)) ? grown : $ln(amp / a0);
  endfunction

  // phase and amplitude up to now, then the frequency of the present code
  task automatic advance();
    realtime now_ns;
    now_ns = $realtime;
    log_gain = log_gain_at(now_ns);
    turns = turns + freq_hz * (now_ns - last_ns) * 1.0e-9;
    last_ns = now_ns;
    freq_hz = code_freq_hz(fcode);
  endtask

  initial begin
    realtime wait_ns;
    logic crossed;

    running = 1'b0;
    forever begin
      wait (alive);

      // start-up delay, abandoned if en falls or the code moves to a dead one
      fork : startup
        #(tstart_us * 1000.0);
        wait (!alive);
      join_any
      disable startup;

      if (alive) begin
        freq_hz = code_freq_hz(fcode);
        turns = 0.0;
        half_cycles = 0;
        log_gain = 0.0;
        last_ns = $realtime;
        running = 1'b1;
        comp_clean <= #(tdelay_ns) 1'b1;

        // I = A sin(2 pi turns), so comp toggles at every half cycle
        while (alive) begin
          wait_ns = ((half_cycles + 1) * 0.5 - turns) / freq_hz * 1.0e9;
          if (wait_ns < 0.0)
            wait_ns = 0.0;
          crossed = 1'b0;
          fork : next_event
            begin
              #(wait_ns);
              crossed = 1'b1;
            end
            @(fcode or alive);
          join_any
          disable next_event;

          advance();
          if (crossed) begin
            half_cycles = half_cycles + 1;
            turns = half_cycles * 0.5;
            if (alive)
              comp_clean <= #(tdelay_ns) (half_cycles % 2 == 0);
          end
        end

        running = 1'b0;
        comp_clean <= #(tdelay_ns) 1'b0;
      end
    end
  end

  // Chatter: comp falls CHATTER_NS after every Nth rise and rises again
  // CHATTER_NS later. Each glitch is longer than a 50 ns clock period, so
  // the synchroniser sees exactly one extra rise.
  assign comp = comp_clean & ~glitch;

  initial begin
    int rises;

    rises = 0;
    forever begin
      @(posedge comp_clean);
      rises++;
      if (chatter_every > 0 && rises % chatter_every == 0) begin
        #(CHATTER_NS) glitch = 1'b1;
        #(CHATTER_NS) glitch = 1'b0;
      end
    end
  end

  // I and Q on a fixed grid, Q leading by 90 degrees
  initial begin
    real turns_now, amplitude;

    i_out = 0.0;
    q_out = 0.0;
    forever begin
      if (running) begin
        turns_now = turns + freq_hz * ($realtime - last_ns) * 1.0e-9;
        amplitude = a0 * $exp(log_gain_at($realtime));
        i_out = amplitude * $sin(TWO_PI * turns_now);
        q_out = amplitude * $cos(TWO_PI * turns_now);
      end else begin
        i_out = 0.0;
        q_out = 0.0;
      end
      #(SAMPLE_NS);
    end
  end

endmodule
