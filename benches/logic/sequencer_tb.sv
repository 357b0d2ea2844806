// Self-checking testbench of the sequencer against its reference model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam time Period = 1000;  // 1 MHz bench clock
  localparam int AgeLimit = 3;
  localparam int RampHold = 2048;
  localparam int ClampCount = 1;
  localparam int ReleaseEdge = 3;  // edges from en and ready both held to the left ladder
  localparam int EdgeLimit = ReleaseEdge + RampHold + 1 + ClampCount + 10;
  localparam int Phases = 1000;  // en placed at every nanosecond of the period
  localparam int Printed = 20;  // misses printed in full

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
  int line_rises;
  int phases_run;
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

  // LINE EDGES
  // A line may leave 0 only at a rising clock edge. Falls are the reset's and may come at
  // any time.
  realtime last_edge = -1.0;
  logic [23:0] lines_before = '0;

  always @(posedge clk) last_edge = $realtime;

  always @(lset, lrst, rset, rrst) begin
    logic [23:0] lines;
    lines = {lset, lrst, rset, rrst};
    for (int k = 0; k < 24; k++) begin
      if (checking && lines[k] !== 1'b0 && lines[k] !== lines_before[k]) begin
        line_rises++;
        expect_that($realtime == last_edge,
                    $sformatf("line %0d left 0 at %0.3f ns, not at a rising clock edge", k,
                              $realtime));
      end
    end
    lines_before = lines;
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

  // Counts rising edges from here to the left ladder's lines, the right ladder's and the clamp
  // release, so a start placed just before an edge has had one edge already.
  task automatic measure_release(int left_expected);
    int edge_count;
    int left_at;
    int right_at;
    int clamp_at;
    edge_count = 0;
    left_at = -1;
    right_at = -1;
    clamp_at = -1;
    while (clamp_at < 0 && edge_count < EdgeLimit) begin
      @(posedge clk);
      edge_count++;
      #(Period * 3 / 10);
      if (left_at < 0 && (lset | lrst) !== '0) left_at = edge_count;
      if (right_at < 0 && (rset | rrst) !== '0) right_at = edge_count;
      if (clamp === 1'b0) clamp_at = edge_count;
    end
    expect_that(left_at == left_expected,
                $sformatf("left lines driven at edge %0d, not %0d", left_at, left_expected));
    expect_that(right_at == left_expected + 1,
                $sformatf("right lines driven at edge %0d, not %0d", right_at, left_expected + 1));
    expect_that(clamp_at == left_expected + 1 + ClampCount,
                $sformatf("clamp released at edge %0d, not %0d", clamp_at,
                          left_expected + 1 + ClampCount));
    #(Period * 3 / 10);
  endtask

  function automatic int left_edge(bit late);
    return ReleaseEdge + (late ? RampHold : 0);
  endfunction

  // A normal start: ready_n low before en.
  task automatic start_normal(int code);
    set_code(code);
    ready_n = 1'b0;
    en = 1'b1;
    measure_release(ReleaseEdge);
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
        int lead;  // edges from en to ready_n, all under AgeLimit
        code = sign ? -magnitude : magnitude;
        lead = magnitude % AgeLimit;
        trim_sign = 1'(sign);
        trim = 5'(magnitude);
        if (lead == 0) ready_n = 1'b0;
        en = 1'b1;
        if (lead > 0) begin
          cycles(lead);
          ready_n = 1'b0;
        end
        measure_release(ReleaseEdge);
        check_words(code);
        if (magnitude == 0 && sign == 0) plus_zero = {lset, lrst, rset, rrst};
        if (magnitude == 0 && sign == 1)
          expect_that({lset, lrst, rset, rrst} === plus_zero, "-0 and +0 words differ");
        power_down(2);
      end
    end

    // The lines keep the code that they were released with.
    phase = "codes while running";
    start_normal(5);
    for (int code = -31; code <= 31; code++) begin
      set_code(code);
      cycles(1);
      check_words(5);
    end
    power_down(2);
    ready_n = 1'b0;
    en = 1'b1;
    measure_release(ReleaseEdge);
    check_words(31);
    power_down(2);

    phase = "code moves between the ladders";
    set_code(-12);
    ready_n = 1'b0;
    en = 1'b1;
    cycles(ReleaseEdge);
    set_code(20);
    cycles(2);
    expect_that(units(lrst) == 31 + 12 && units(rrst) == 31 + 20,
                $sformatf("ladders keep %0d and %0d units, not 43 and 51", units(lrst),
                          units(rrst)));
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
    measure_release(ReleaseEdge - 1);
    power_down(2);

    // en rising in the high phase is first seen at the next edge.
    phase = "en rises just after an edge";
    set_code(23);
    ready_n = 1'b0;
    to_after_edge();
    en = 1'b1;
    #(Period / 2);
    measure_release(ReleaseEdge);

    phase = "en falls just before an edge";
    to_before_edge();
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    measure_release(ReleaseEdge);

    phase = "en falls just after an edge";
    to_after_edge();
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    measure_release(ReleaseEdge);

    phase = "en low pulse in the high phase";
    to_after_edge();
    en = 1'b0;
    #(Period * 4 / 10);
    en = 1'b1;
    #(Period / 2);
    measure_release(ReleaseEdge);

    phase = "en low pulse across an edge";
    to_before_edge();
    en = 1'b0;
    #2;
    en = 1'b1;
    #(Period / 2);
    measure_release(ReleaseEdge);

    phase = "en low pulse in the low phase";
    to_low_phase();
    en = 1'b0;
    #(Period / 5);
    en = 1'b1;
    measure_release(ReleaseEdge);
    power_down(2);
  endtask

  // EN AT EVERY PHASE OF THE CLOCK
  // en rises at each nanosecond of the period, half a nanosecond off the grid so that it
  // never meets an edge, with ready_n already low or falling 1.0 or 1.6 us later as the bias
  // reports at the corners. Every start must be normal and exactly on time. A low pulse at
  // the same phase then clears the lines at once and restarts the count from its end.
  task automatic test_enable_phases();
    realtime offset;
    int kind;
    phase = "en at every phase";
    for (int step = 0; step < Phases; step++) begin
      offset = step + 0.5;
      kind = step % 3;
      power_down(2);
      set_code(step % 63 - 31);

      if (kind == 0) ready_n = 1'b0;
      @(posedge clk);
      #(offset);
      en = 1'b1;
      if (kind > 0) begin
        #(kind == 1 ? 1000.0 : 1600.0);
        ready_n = 1'b0;
      end
      measure_release(ReleaseEdge);
      check_words(step % 63 - 31);

      @(posedge clk);
      #(offset);
      en = 1'b0;
      #(1 + (step % 7) * 100);
      expect_that({lset, lrst, rset, rrst} === '0 && clamp === 1'b1,
                  "lines or clamp request held through en low");
      en = 1'b1;
      measure_release(ReleaseEdge);
      phases_run++;
    end
    power_down(2);
  endtask

  // READY EARLY, LATE AND DROPPING
  task automatic test_ready();
    // ready_n falls lead edges after en, late from AgeLimit on.
    for (int lead = 0; lead <= AgeLimit + 2; lead++) begin
      bit late;
      late = lead >= AgeLimit;
      phase = $sformatf("ready_n %0d edges after en", lead);
      set_code(lead - 4);
      en = 1'b1;
      cycles(lead);
      ready_n = 1'b0;
      measure_release(left_edge(late));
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
    measure_release(ReleaseEdge - 1);
    power_down(2);

    phase = "ready_n falls just after an edge";
    set_code(-9);
    en = 1'b1;
    cycles(1);
    to_after_edge();
    ready_n = 1'b0;
    #(Period / 2);
    measure_release(ReleaseEdge);

    phase = "ready_n rises after the release";
    cycles(2);
    ready_n = 1'b1;
    cycles(3);
    ready_n = 1'b0;
    measure_release(left_edge(1));
    check_words(-9);

    phase = "ready_n rises just before an edge";
    to_before_edge();
    ready_n = 1'b1;
    cycles(2);
    ready_n = 1'b0;
    measure_release(left_edge(1));
    power_down(2);

    // The new ready comes two edges after en, so it still counts as a normal start.
    phase = "ready_n glitch before the release";
    set_code(30);
    ready_n = 1'b0;
    en = 1'b1;
    cycles(1);
    ready_n = 1'b1;
    #(Period / 10);
    ready_n = 1'b0;
    measure_release(ReleaseEdge);
    check_words(30);

    phase = "ready_n rises between the ladders";
    power_down(2);
    set_code(-3);
    ready_n = 1'b0;
    en = 1'b1;
    cycles(ReleaseEdge);
    expect_that((lset | lrst) !== '0 && (rset | rrst) === '0, "not between the ladders");
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    measure_release(left_edge(1));
    check_words(-3);

    phase = "ready_n rises in the ramp hold";
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    cycles(ReleaseEdge + 100);
    ready_n = 1'b1;
    cycles(1);
    ready_n = 1'b0;
    measure_release(left_edge(1));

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
    measure_release(ReleaseEdge);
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
    test_enable_phases();
    test_ready();
    test_power_down();
    test_random(4000);

    checking = 1'b0;
    $display("sequencer_tb: checks = %0d failures = %0d line_rises = %0d phases = %0d", checks,
             failures, line_rises, phases_run);
    $finish;
  end

endmodule
