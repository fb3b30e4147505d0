// trim_sar without its start-up wait, so that the late-start case can show
// it would catch a window opening before the oscillator has started
module no_startup_wait;
  defparam trim_harness.sar.STARTUP_CYCLES = 0;
endmodule
