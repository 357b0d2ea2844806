// Reset test of the sequencer from random flop states, over fixed seeds.
`timescale 1ns / 1ps

module reset_tb;

  localparam time Period = 1000;
  localparam int Trials = 32;
  localparam int EdgeLimit = 3 + 2048 + 2 + 10;  // longest start, after a late ready
  localparam int Printed = 20;

  logic en;
  logic clk;
  logic ready_n;
  logic trim_sign;
  logic [4:0] trim;

  logic clamp;
  logic [5:0] lset, lrst, rset, rrst;
  logic model_clamp;
  logic [5:0] model_lset, model_lrst, model_rset, model_rrst;

  sequencer dut (
      .en(en), .clk(clk), .ready_n(ready_n), .trim_sign(trim_sign), .trim(trim),
      .clamp(clamp), .lset(lset), .lrst(lrst), .rset(rset), .rrst(rrst)
  );

  sequencer_model model (
      .en(en), .clk(clk), .ready_n(ready_n), .trim_sign(trim_sign), .trim(trim),
      .clamp(model_clamp), .lset(model_lset), .lrst(model_lrst), .rset(model_rset),
      .rrst(model_rrst)
  );

  // What each sample holds the outputs to
  typedef enum {
    Idle,       // inputs not yet defined
    LinesOnly,  // flops random and unreset: known outputs, lines low while not ready
    Lagging,    // enable age random: the model's start or a later one
    Exact       // every flop reset: the model
  } mode_t;

  mode_t mode = Idle;
  integer seed;
  int checks;
  int failures;
  int unknown_outputs;
  string phase = "start";

  // CHECKS
  task automatic fail(string what);
    failures++;
    if (failures <= Printed)
      $display("MISS %0.3f us, %s: %s (en %b ready_n %b clamp %b lset %b lrst %b rset %b rrst %b)",
               $realtime / 1000, phase, what, en, ready_n, clamp, lset, lrst, rset, rrst);
  endtask

  task automatic expect_that(bit condition, string what);
    checks++;
    if (!condition) fail(what);
  endtask

  function automatic int unknown_bits(logic [24:0] word);
    int count;
    count = 0;
    for (int k = 0; k < 25; k++) if (word[k] !== 1'b0 && word[k] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(string when);
    int unknown;
    logic [23:0] lines;
    logic [23:0] model_lines;
    if (mode == Idle) return;
    lines = {lset, lrst, rset, rrst};
    model_lines = {model_lset, model_lrst, model_rset, model_rrst};

    unknown = unknown_bits({clamp, lines});
    checks++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      if (failures + unknown_outputs <= Printed)
        $display("UNKNOWN %0.3f us, %s: %s, %0d outputs", $realtime / 1000, phase, when, unknown);
    end

    if (ready_n !== 1'b0 || en !== 1'b1)
      expect_that(lines === '0, {when, ", a line high while not running"});

    case (mode)
      Exact:
        expect_that({clamp, lines} === {model_clamp, model_lines}, {when, ", not as the model"});
      // The always-on gate holds the clamp while ready_n reads not ready, whatever the
      // request, so the request is judged only once ready.
      Lagging: begin
        if (lines[23:12] !== '0)
          expect_that(lines[23:12] === model_lines[23:12], {when, ", left lines ahead of the model"});
        if (lines[11:0] !== '0)
          expect_that(lines[11:0] === model_lines[11:0], {when, ", right lines ahead of the model"});
        if (ready_n === 1'b0 && clamp !== 1'b1)
          expect_that(model_clamp === 1'b0, {when, ", clamp released ahead of the model"});
      end
      default: ;
    endcase
  endtask

  // CLOCK AND SAMPLING
  initial clk = 1'b0;
  always #(Period / 2) clk = ~clk;

  always @(posedge clk) begin
    #(Period * 3 / 10);
    sample("clock high");
    #(Period / 2);
    sample("clock low");
  end

  // RANDOM FLOPS
  // The low bits of $random are weak after a small seed, so draws come from the high ones.
  function automatic int draw(int range);
    return ($unsigned($random(seed)) >> 8) % range;
  endfunction

  // A real flop is held while its reset is low, whatever it powered up with. The pins pass
  // through X and the synchronisers through 1 around the draw ($deposit takes no X), so
  // that each reset that reads low afterwards gives its flops the falling edge that stands
  // for that level.
  task automatic scramble();
    logic en_level;
    logic ready_level;
    en_level = en;
    ready_level = ready_n;
    en = 1'bx;
    ready_n = 1'bx;
    $deposit(dut.enable_sync, 2'b11);
    $deposit(dut.run_sync, 2'b11);
    #0.05;
    $deposit(dut.age, draw(1 << $bits(dut.age)));
    $deposit(dut.step, draw(1 << $bits(dut.step)));
    $deposit(dut.clamp_request, draw(2));
    $deposit(dut.left_lines, draw(1 << 12));
    $deposit(dut.right_lines, draw(1 << 12));
    $deposit(dut.step_gate.latched, draw(2));
    $deposit(dut.left_gate.latched, draw(2));
    $deposit(dut.right_gate.latched, draw(2));
    #0.05;
    $deposit(dut.enable_sync, draw(4));
    $deposit(dut.run_sync, draw(4));
    #0.1;
    en = en_level;
    ready_n = ready_level;
    #0.2;
    sample("flops scrambled");
  endtask

  task automatic cycles(int count);
    if (count == 0) return;
    repeat (count) @(posedge clk);
    #(Period * 6 / 10);
  endtask

  task automatic run_to_release();
    int edge_count;
    edge_count = 0;
    while ((clamp !== 1'b0 || model_clamp !== 1'b0) && edge_count < EdgeLimit) begin
      cycles(1);
      edge_count++;
    end
    expect_that(clamp === 1'b0 && model_clamp === 1'b0, "no release");
    expect_that({lset, lrst, rset, rrst} === {model_lset, model_lrst, model_rset, model_rrst},
                "released trims not as the model");
  endtask

  // POWER-UP CASES
  // The pins come up unknown, so en low gives the flops the falling reset edge that the
  // level reset of a real flop stands for.
  task automatic power_up_en_low(int lead);
    phase = "power-up with en low";
    mode = Idle;
    en = 1'bx;
    ready_n = 1'bx;
    scramble();
    en = 1'b0;
    ready_n = 1'b1;
    mode = Exact;
    cycles(3);
    en = 1'b1;
    cycles(lead);
    ready_n = 1'b0;
    run_to_release();
    en = 1'b0;
    ready_n = 1'b1;
    cycles(2);
  endtask

  // Nothing resets the enable age while en stays high, so the start may take the late path.
  // ready_n reads not ready over at least one clock edge, which stands for the level reset
  // that a real flop sees while its supply comes up.
  task automatic power_up_en_high(int lead);
    phase = "power-up with en tied high";
    en = 1'b1;
    ready_n = 1'b1;
    mode = Lagging;
    scramble();
    cycles(1 + lead);
    ready_n = 1'b0;
    run_to_release();
    en = 1'b0;
    ready_n = 1'b1;
    cycles(2);
  endtask

  // With en low the flops power up in any state and must be cleared before any line shows.
  task automatic held_in_power_down(bit ready_level);
    phase = $sformatf("en low, ready_n %b, flops unreset", ready_level);
    mode = LinesOnly;
    en = 1'b0;
    ready_n = ready_level;
    cycles(1);
    scramble();
    cycles(3);
    mode = Idle;
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 7;
    en = 1'b0;
    ready_n = 1'b1;
    {trim_sign, trim} = '0;
    cycles(2);

    for (int trial = 0; trial < Trials; trial++) begin
      {trim_sign, trim} = 6'(draw(64));
      power_up_en_low(draw(10));
      power_up_en_high(draw(10));
      held_in_power_down(1'b1);
      held_in_power_down(1'b0);
    end

    $display("reset_tb: trials = %0d checks = %0d failures = %0d unknown_outputs = %0d", Trials,
             checks, failures, unknown_outputs);
    $finish;
  end

endmodule
