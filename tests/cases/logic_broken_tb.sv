// Bench that does not compile.
module logic_broken_tb;
  initial begin
    $display("reset_tb: trials = 1 checks = 1 failures = 0 unknown_outputs = 0")
  end
endmodule
