// Anntrim power-up sequencer: releases the trim lines ladder by ladder, then the output clamp.
`timescale 1ns / 1ps

module sequencer #(
    parameter int AgeLimit = 3,       // edges after the synchronised en from which a ready is late
    parameter int RampHold = 2048,    // cycles a late ready waits, longer than the slowest ramp
    parameter int ClampCount = 1      // cycles from the right ladder's release to the clamp's
) (
    input  logic       en,
    input  logic       clk,
    input  logic       ready_n,
    input  logic       trim_sign,
    input  logic [4:0] trim,
    output logic       clamp,
    output logic [5:0] lset,
    output logic [5:0] lrst,
    output logic [5:0] rset,
    output logic [5:0] rrst
);

  localparam int AgeWidth = $clog2(AgeLimit + 1);
  localparam int LeftStep = RampHold + 1;
  localparam int RightStep = RampHold + 2;
  localparam int ClampStep = RightStep + ClampCount;
  localparam int StepWidth = $clog2(ClampStep + 1);

  // RESET SYNCHRONISERS
  // Both resets are asserted straight from the pins and released two edges later, so every
  // other flop leaves reset just after a clock edge.
  logic run;
  logic [1:0] enable_sync;
  logic [1:0] run_sync;
  logic enabled;
  logic running;

  assign run = en & ~ready_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge run) begin
    if (!run) run_sync <= '0;
    else run_sync <= {run_sync[0], 1'b1};
  end

  assign enabled = enable_sync[1];
  assign running = run_sync[1];

  // ENABLE AGE
  // The count stops at AgeLimit and the compare is >=, so a power-up value can only make a
  // ready late, never a late one normal.
  logic [AgeWidth-1:0] age;
  logic late;

  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) age <= '0;
    else if (age < AgeWidth'(AgeLimit)) age <= age + 1'b1;
  end

  assign late = age >= AgeWidth'(AgeLimit);

  // RELEASE STEPS
  // The first edge after the synchronised ready jumps to LeftStep, or, if the ready came
  // late, counts up through RampHold first because a supply may still be ramping. The bank
  // is clocked only until the clamp is released.
  logic step_clk;
  logic [StepWidth-1:0] step;
  logic clamp_request;

  sequencer_clock_gate step_gate (.clk(clk), .enable(running & clamp_request), .gated(step_clk));

  always_ff @(posedge step_clk or negedge running) begin
    if (!running) begin
      step <= '0;
      clamp_request <= 1'b1;
    end else begin
      if (step == '0) step <= late ? StepWidth'(1) : StepWidth'(LeftStep);
      else step <= step + 1'b1;
      if (step >= StepWidth'(ClampStep - 1)) clamp_request <= 1'b0;
    end
  end

  assign clamp = clamp_request;

  // DECODER
  // Code c leaves 31 - c units in the left ladder and 31 + c in the right. A switch is on,
  // and its set line driven, where its segment is out of the ladder.
  logic signed [6:0] code;
  logic [5:0] left;
  logic [5:0] right;

  assign code = trim_sign ? -$signed({2'b00, trim}) : $signed({2'b00, trim});
  assign left = 6'(7'sd31 - code);
  assign right = 6'(7'sd31 + code);

  // TRIM LINES
  // Each ladder's bank is clocked once, at its own release edge, so a pin that moves later
  // cannot move a driven line, and at most six level shifters switch on one edge.
  logic load_left;
  logic load_right;
  logic left_clk;
  logic right_clk;
  logic [11:0] left_lines;  // set word, then reset word
  logic [11:0] right_lines;

  assign load_left = running & (step == '0 ? !late : step == StepWidth'(RampHold));
  assign load_right = running & (step == StepWidth'(LeftStep));

  sequencer_clock_gate left_gate (.clk(clk), .enable(load_left), .gated(left_clk));
  sequencer_clock_gate right_gate (.clk(clk), .enable(load_right), .gated(right_clk));

  always_ff @(posedge left_clk or negedge running) begin
    if (!running) left_lines <= '0;
    else left_lines <= {~left, left};
  end

  always_ff @(posedge right_clk or negedge running) begin
    if (!running) right_lines <= '0;
    else right_lines <= {~right, right};
  end

  assign {lset, lrst} = left_lines;
  assign {rset, rrst} = right_lines;

endmodule

// Latch-based clock gate: the kit's integrated cell in synthesis, its behaviour in simulation.
module sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic latched;

  always_latch begin
    if (!clk) latched = enable;
  end

  assign gated = clk & latched;
`endif

endmodule
