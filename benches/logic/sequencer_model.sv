// Reference model of the power-up sequencer, written from its described behaviour.
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int AgeLimit = 3,
    parameter int RampHold = 2048,
    parameter int ClampCount = 1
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

  localparam int SyncEdges = 2;  // en and run each pass two flops
  localparam int LastEdge = SyncEdges + 1 + RampHold + 1 + ClampCount;

  int enabled_edges;  // edges since en rose, up to SyncEdges + AgeLimit
  int running_edges;  // edges since en and ready both held, up to LastEdge
  bit late_start;  // the first edge after the synchronised ready found the age at AgeLimit
  logic [5:0] left_kept;  // segments kept in each ladder, taken when its lines are released
  logic [5:0] right_kept;

  // CLEARS
  // en low clears everything, and ready_n high everything but the enable age, at once and
  // whatever the clock does.
  always @(en, ready_n) begin
    if (en !== 1'b1) enabled_edges = 0;
    if (en !== 1'b1 || ready_n !== 1'b0) begin
      running_edges = 0;
      late_start = 0;
    end
  end

  // DECODER
  function automatic logic [5:0] kept_segments(int units);
    int rest;
    logic [5:0] kept;
    rest = units;
    kept = '0;
    for (int k = 5; k >= 0; k--) begin
      if (rest >= (1 << k)) begin
        kept[k] = 1'b1;
        rest -= 1 << k;
      end
    end
    return kept;
  endfunction

  function automatic int code_now();
    return trim_sign ? -int'(trim) : int'(trim);
  endfunction

  // RELEASE EDGES
  // Counted in edges since en and ready both held: the synchronised ready comes at edge 2,
  // the left ladder follows at edge 3 (RampHold later after a late ready), the right ladder
  // one edge after the left and the clamp ClampCount edges after the right.
  int left_at;

  always_comb left_at = SyncEdges + 1 + (late_start ? RampHold : 0);

  // CLOCK EDGES
  // The age is the number of edges since the synchronised en, held at AgeLimit.
  always @(posedge clk) begin
    int age;
    if (en === 1'b1) begin
      age = enabled_edges - SyncEdges;
      if (age < 0) age = 0;
      if (age > AgeLimit) age = AgeLimit;
      if (enabled_edges < SyncEdges + AgeLimit) enabled_edges++;

      if (ready_n === 1'b0 && running_edges < LastEdge) begin
        running_edges++;
        if (running_edges == SyncEdges + 1) late_start = age >= AgeLimit;
        if (running_edges == SyncEdges + 1 + (late_start ? RampHold : 0))
          left_kept = kept_segments(31 - code_now());
        if (running_edges == SyncEdges + 2 + (late_start ? RampHold : 0))
          right_kept = kept_segments(31 + code_now());
      end
    end
  end

  // OUTPUTS
  // A switch is on, and its set line driven, where its segment is out of the ladder.
  bit left_on;
  bit right_on;
  bit released;

  always_comb begin
    left_on = running_edges >= left_at;
    right_on = running_edges >= left_at + 1;
    released = running_edges >= left_at + 1 + ClampCount;

    clamp = !released;
    lset = left_on ? ~left_kept : '0;
    lrst = left_on ? left_kept : '0;
    rset = right_on ? ~right_kept : '0;
    rrst = right_on ? right_kept : '0;
  end

endmodule
