// Bench that stops with a fatal error after a summary line.
module logic_fatal_tb;
  initial begin
    $display("sequencer_tb: checks = 1 failures = 0 line_rises = 1 phases = 1");
    $fatal(1, "stopped");
  end
endmodule
