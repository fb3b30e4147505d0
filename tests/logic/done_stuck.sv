// holds done low so that the harness must time out
module done_stuck;
  initial force trim_harness.sar.done = 1'b0;
endmodule
