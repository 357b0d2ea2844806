// Bench that never finishes.
`timescale 1ns / 1ps

module logic_hang_tb;
  logic tick = 1'b0;
  always #1 tick = ~tick;
endmodule
