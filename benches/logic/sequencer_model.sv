// Reference model of the power-up sequencer, written from its described behaviour.
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int ClampCount = 2,
    parameter int AgeLimit = 7,
    parameter int RampHold = 2048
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

  localparam int SyncEdges = 2;  // ready_n is synchronised by two flops
  localparam int LastEdge = SyncEdges + RampHold + ClampCount;

  int enabled_edges;  // clock edges since en rose, up to AgeLimit
  int ready_edges;  // clock edges since ready_n fell with en high
  bit late_start;  // ready came once en had been high for AgeLimit edges

  // CLEARS
  // en low clears everything and ready_n high everything but the enable age, at once and
  // whatever the clock does.
  always @(en, ready_n) begin
    if (en !== 1'b1) begin
      enabled_edges = 0;
      ready_edges = 0;
      late_start = 0;
    end else if (ready_n !== 1'b0) begin
      ready_edges = 0;
      late_start = 0;
    end
  end

  // CLOCK EDGES
  task automatic advance();
    if (en !== 1'b1) return;
    if (enabled_edges < AgeLimit) enabled_edges++;
    if (ready_n === 1'b0 && ready_edges < LastEdge) begin
      ready_edges++;
      if (ready_edges == SyncEdges) late_start = (enabled_edges >= AgeLimit);
    end
  endtask

  always @(posedge clk) advance();

  // The clock is gated by a plain AND, so an en that rises while clk is high clocks the
  // sequencer at once, as if en had come just before that clock edge.
  always @(posedge en) if (clk === 1'b1) advance();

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

  // OUTPUTS
  int code;
  int wait_edges;
  bit trims_on;
  bit released;
  logic [5:0] left_kept;
  logic [5:0] right_kept;

  always @* begin
    code = trim_sign ? -int'(trim) : int'(trim);
    left_kept = kept_segments(31 - code);
    right_kept = kept_segments(31 + code);

    wait_edges = SyncEdges + (late_start ? RampHold : 0);
    trims_on = en === 1'b1 && ready_n === 1'b0 && ready_edges >= wait_edges;
    released = ready_edges >= wait_edges + ClampCount;

    // A switch is on, and its set line driven, where its segment is out of the ladder.
    clamp = !released;
    lset = trims_on ? ~left_kept : '0;
    lrst = trims_on ? left_kept : '0;
    rset = trims_on ? ~right_kept : '0;
    rrst = trims_on ? right_kept : '0;
  end

endmodule
