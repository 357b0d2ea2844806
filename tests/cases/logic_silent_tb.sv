// Bench that finishes without a summary line.
module logic_silent_tb;
  initial $finish;
endmodule
