// Sequencer with one port a bit, so that d_cosim maps each bridge by position.
`timescale 1ns / 1ps

module sequencer_pins (
    input  logic en, clk, ready_n, trim_sign, trim4, trim3, trim2, trim1, trim0,
    output logic clamp,
    output logic lset5, lset4, lset3, lset2, lset1, lset0,
    output logic lrst5, lrst4, lrst3, lrst2, lrst1, lrst0,
    output logic rset5, rset4, rset3, rset2, rset1, rset0,
    output logic rrst5, rrst4, rrst3, rrst2, rrst1, rrst0
);

  logic pin_en, pin_clk, pin_ready_n, pin_sign;
  logic [4:0] pin_trim;
  logic core_clamp;
  logic [5:0] core_lset, core_lrst, core_rset, core_rrst;

  // Inputs pass through a process too: it starts them at X, so an en held low from time zero
  // still gives the flops the falling reset edge that a real power-up level would.
  always_comb begin
    {pin_en, pin_clk, pin_ready_n, pin_sign} = {en, clk, ready_n, trim_sign};
    pin_trim = {trim4, trim3, trim2, trim1, trim0};
  end

  sequencer core (
      .en(pin_en), .clk(pin_clk), .ready_n(pin_ready_n), .trim_sign(pin_sign),
      .trim(pin_trim),
      .clamp(core_clamp),
      .lset(core_lset), .lrst(core_lrst), .rset(core_rset), .rrst(core_rrst)
  );

  // Each output is a process of its own, because Icarus folds an output that a continuous
  // assignment ties to an input into the input's net, and d_cosim then sees no change on it.
  always_comb begin
    clamp = core_clamp;
    {lset5, lset4, lset3, lset2, lset1, lset0} = core_lset;
    {lrst5, lrst4, lrst3, lrst2, lrst1, lrst0} = core_lrst;
    {rset5, rset4, rset3, rset2, rset1, rset0} = core_rset;
    {rrst5, rrst4, rrst3, rrst2, rrst1, rrst0} = core_rrst;
  end

endmodule
