// Self-checking testbench of the sequencer against its reference model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam time Period = 1000;  // 1 MHz bench clock
  localparam int ClampCount = 2;
  localparam int AgeLimit = 7;
  localparam int RampHold = 2048;
  localparam int SyncEdges = 2;
  localparam int EdgeLimit = SyncEdges + RampHold + ClampCount + 10;
  localparam int Printed = 20;  // mismatches printed in full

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

  int checks;
  int failures;
  bit checking;
  string phase = "start";

  // CHECKS
  task automatic fail(string what);
    failures++;
    if (failures <= Printed)
      $display("MISS %0.3f us, %s: %s (en %b ready_n %b sign %b trim %0d)", $realtime / 1000,
               phase, what, en, ready_n, trim_sign, trim);
  endtask

  task automatic expect_that(bit condition, string what);
    checks++;
    if (!condition) fail(what);
  endtask

  function automatic int units(logic [5:0] word);
    int total;
    total = 0;
    for (int k = 0; k < 6; k++) if (word[k]) total += 1 << k;
    return total;
  endfunction

  function automatic string outputs_text(logic c, logic [5:0] ls, logic [5:0] lr, logic [5:0] rs,
                                         logic [5:0] rr);
    return $sformatf("clamp %b lset %b lrst %b rset %b rrst %b", c, ls, lr, rs, rr);
  endfunction

  task automatic compare(string when);
    checks++;
    if ({clamp, lset, lrst, rset, rrst} !==
        {model_clamp, model_lset, model_lrst, model_rset, model_rrst})
      fail($sformatf("%s, rtl %s, model %s", when, outputs_text(clamp, lset, lrst, rset, rrst),
                     outputs_text(model_clamp, model_lset, model_lrst, model_rset, model_rrst)));

    // Set and reset are never both high, and the lines are low unless en and ready.
    expect_that(((lset & lrst) | (rset & rrst)) === '0, {when, ", set and reset both high"});
    if (en !== 1'b1 || ready_n !== 1'b0)
      expect_that({lset, lrst, rset, rrst} === '0, {when, ", a line high while not running"});
    if (en !== 1'b1) expect_that(clamp === 1'b1, {when, ", clamp request low with en low"});
  endtask

  // CLOCK AND SAMPLING
  initial clk = 1'b0;
  always #(Period / 2) clk = ~clk;

  always @(posedge clk) begin
    #(Period * 3 / 10);
    if (checking) compare("clock high");
    #(Period / 2);
    if (checking) compare("clock low");
  end

  always @(en, ready_n, trim_sign, trim) begin
    #0.2;
    if (checking) compare("input change");
  end

  // TIMING
  // The stimulus moves at 600 ns after a rising edge, in the low phase, unless a test
  // places it next to an edge.
  task automatic cycles(int count);
    if (count == 0) return;
    repeat (count) @(posedge clk);
    #(Period * 6 / 10);
  endtask

  task automatic to_before_edge();
    @(negedge clk);
    #(Period / 2 - 1);
  endtask

  task automatic to_after_edge();
    @(posedge clk);
    #1;
  endtask

  task automatic to_low_phase();
    @(negedge clk);
    #(Period / 10);
  endtask

  task automatic set_code(int code);
    trim_sign = code < 0;
    trim = 5'(code < 0 ? -code : code);
  endtask

  task automatic power_down(int count);
    en = 1'b0;
    ready_n = 1'b1;
    cycles(count);
  endtask

  // Counts rising edges from here to the first driven trim word and to the clamp release, so
  // a start placed just before an edge has had one edge already.
  task automatic measure_release(int trims_expected, int clamp_expected);
    int edge_count;
    int trims_at;
    int clamp_at;
    edge_count = 0;
    trims_at = -1;
    clamp_at = -1;
    while (clamp_at < 0 && edge_count < EdgeLimit) begin
      @(posedge clk);
      edge_count++;
      #(Period * 3 / 10);
      if (trims_at < 0 && (lset | lrst) !== '0) trims_at = edge_count;
      if (clamp === 1'b0) clamp_at = edge_count;
    end
    expect_that(trims_at == trims_expected,
                $sformatf("trims driven at edge %0d, not %0d", trims_at, trims_expected));
    expect_that(clamp_at == clamp_expected,
                $sformatf("clamp released at edge %0d, not %0d", clamp_at, clamp_expected));
    #(Period * 3 / 10);
  endtask

  function automatic int wait_for(bit late);
    return SyncEdges + (late ? RampHold : 0);
  endfunction

  // A normal start: ready_n low before en, trims two edges after en.
  task automatic start_normal(int code);
    set_code(code);
    ready_n = 1'b0;
    en = 1'b1;
    measure_release(SyncEdges, SyncEdges + ClampCount);
  endtask

  // DECODED WORDS
  task automatic check_words(int code);
    expect_that(units(lrst) == 31 - code,
                $sformatf("left ladder keeps %0d units, not %0d", units(lrst), 31 - code));
    expect_that(units(rrst) == 31 + code,
                $sformatf("right ladder keeps %0d units, not %0d", units(rrst), 31 + code));
    expect_that(lset === ~lrst && rset === ~rrst, "set word not the inverse of reset word");
  endtask

  task automatic test_codes();
    logic [23:0] plus_zero;
    phase = "codes at power-up";
    for (int sign = 0; sign < 2; sign++) begin
      for (int magnitude = 0; magnitude < 32; magnitude++) begin
        int code;
        int lead;  // edges from en to ready_n
        code = sign ? -magnitude : magnitude;
        lead = magnitude % 4;
        trim_sign = 1'(sign);
        trim = 5'(magnitude);
        if (lead == 0) ready_n = 1'b0;
        en = 1'b1;
        if (lead > 0) begin
          cycles(lead);
          ready_n = 1'b0;
        end
        measure_release(SyncEdges, SyncEdges + ClampCount);
        check_words(code);
        if (magnitude == 0 && sign == 0) plus_zero = {lset, lrst, rset, rrst};
        if (magnitude == 0 && sign == 1)
          expect_that({lset, lrst, rset, rrst} === plus_zero, "-0 and +0 words differ");
        power_down(2);
      end
    end

    phase = "codes while running";
    start_normal(0);
    for (int code = -31; code <= 31; code++) begin
      set_code(code);
      cycles(1);
      check_words(code);
    end
    trim_sign = 1'b1;
    trim = 5'd0;
    cycles(1);
    check_words(0);
    power_down(2);
  endtask

  // EN NEXT TO A CLOCK EDGE
  task automatic test_enable_edges();
    phase = "en rises just before an edge";
    set_code(-17);
    ready_n = 1'b0;
    to_before_edge();
    en = 1'b1;
    #2;
    measure_release(SyncEdges - 1, SyncEdges - 1 + ClampCount);
    power_down(2);

    // The clock gate is a plain AND, so en rising in the high phase clocks the sequencer at
    // once, and this start is as early as the one before.
    phase = "en rises just after an edge";
    set_code(23);
    ready_n = 1'b0;
    to_after_edge();
    en = 1'b1;
    #(Period / 2);
    measure_release(SyncEdges - 1, SyncEdges - 1 + ClampCount);

    phase = "en falls just before an edge";
    to_before_edge();
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    measure_release(SyncEdges, SyncEdges + ClampCount);

    phase = "en falls just after an edge";
    to_after_edge();
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    measure_release(SyncEdges, SyncEdges + ClampCount);

    phase = "en low pulse in the high phase";
    to_after_edge();
    en = 1'b0;
    #(Period * 4 / 10);
    en = 1'b1;
    #(Period / 2);
    measure_release(SyncEdges - 1, SyncEdges - 1 + ClampCount);

    phase = "en low pulse across an edge";
    to_before_edge();
    en = 1'b0;
    #2;
    en = 1'b1;
    #(Period / 2);
    measure_release(SyncEdges - 1, SyncEdges - 1 + ClampCount);

    phase = "en low pulse in the low phase";
    to_low_phase();
    en = 1'b0;
    #(Period / 5);
    en = 1'b1;
    measure_release(SyncEdges, SyncEdges + ClampCount);
    power_down(2);
  endtask

  // READY EARLY, LATE AND DROPPING
  task automatic test_ready();
    // ready_n falls lead edges after en, so the synchronised ready comes at edge
    // lead + SyncEdges, late once that reaches AgeLimit.
    for (int lead = 0; lead <= 9; lead++) begin
      bit late;
      if (lead > 6 && lead != 9) continue;
      late = lead + SyncEdges >= AgeLimit;
      phase = $sformatf("ready_n %0d edges after en", lead);
      set_code(lead - 4);
      en = 1'b1;
      cycles(lead);
      ready_n = 1'b0;
      measure_release(wait_for(late), wait_for(late) + ClampCount);
      check_words(lead - 4);
      power_down(2);
    end

    phase = "ready_n falls just before an edge";
    set_code(9);
    en = 1'b1;
    cycles(1);
    to_before_edge();
    ready_n = 1'b0;
    #2;
    measure_release(SyncEdges - 1, SyncEdges - 1 + ClampCount);
    power_down(2);

    phase = "ready_n falls just after an edge";
    set_code(-9);
    en = 1'b1;
    cycles(1);
    to_after_edge();
    ready_n = 1'b0;
    #(Period / 2);
    measure_release(SyncEdges, SyncEdges + ClampCount);

    phase = "ready_n rises after the release";
    cycles(2);
    ready_n = 1'b1;
    cycles(3);
    ready_n = 1'b0;
    measure_release(wait_for(1), wait_for(1) + ClampCount);
    check_words(-9);

    phase = "ready_n rises just before an edge";
    to_before_edge();
    ready_n = 1'b1;
    cycles(2);
    ready_n = 1'b0;
    measure_release(wait_for(1), wait_for(1) + ClampCount);
    power_down(2);

    // The new ready comes five edges after en, so it still counts as a normal start.
    phase = "ready_n rises in the clamp count";
    set_code(30);
    ready_n = 1'b0;
    en = 1'b1;
    cycles(SyncEdges);
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    measure_release(wait_for(0), wait_for(0) + ClampCount);
    check_words(30);

    phase = "ready_n rises in the clamp count, late";
    cycles(AgeLimit);
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    cycles(wait_for(1));
    expect_that((lset | lrst) !== '0 && clamp === 1'b1, "not in the clamp count");
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    measure_release(wait_for(1), wait_for(1) + ClampCount);
    power_down(2);

    phase = "ready_n rises in the ramp hold";
    set_code(-30);
    en = 1'b1;
    cycles(AgeLimit + 1);
    ready_n = 1'b0;
    cycles(SyncEdges + 100);
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    measure_release(wait_for(1), wait_for(1) + ClampCount);

    phase = "ready_n glitch in the low phase";
    to_low_phase();
    ready_n = 1'b1;
    #(Period / 5);
    ready_n = 1'b0;
    cycles(4);
    power_down(2);
  endtask

  // POWER-DOWN WITH THE CLOCK RUNNING
  task automatic test_power_down();
    phase = "power-down with the clock running";
    start_normal(-1);
    en = 1'b0;
    cycles(5);
    ready_n = 1'b0;
    cycles(5);
    set_code(31);
    cycles(5);
    ready_n = 1'b1;
    set_code(-31);
    cycles(5);

    // The bias can still report ready after a short power-down.
    phase = "power-up after power-down";
    ready_n = 1'b0;
    cycles(3);
    en = 1'b1;
    measure_release(SyncEdges, SyncEdges + ClampCount);
    check_words(-31);
    power_down(3);
  endtask

  // RANDOM SEQUENCES
  // Inputs move at random offsets that never coincide with a clock edge.
  integer seed = 20261;

  function automatic int draw(int range);
    return ($unsigned($random(seed)) >> 8) % range;
  endfunction

  task automatic test_random(int moves);
    int pick;
    int offset;
    int pause;
    phase = "random";
    for (int move = 0; move < moves; move++) begin
      pick = draw(100);
      offset = 1 + draw(Period - 2);
      if (offset == Period / 2) offset++;
      pause = draw(12);
      @(posedge clk);
      #(offset);
      if (pick < 15) en = ~en;
      else if (pick < 50) ready_n = ~ready_n;
      else if (pick < 70) {trim_sign, trim} = 6'(draw(64));
      else cycles(pause);
    end
    power_down(2);
  endtask

  initial begin
    en = 1'b0;
    ready_n = 1'b1;
    set_code(0);
    cycles(3);
    checking = 1'b1;

    test_codes();
    test_enable_edges();
    test_ready();
    test_power_down();
    test_random(4000);

    checking = 1'b0;
    $display("sequencer_tb: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
