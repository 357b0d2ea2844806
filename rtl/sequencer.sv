// Anntrim power-up sequencer: enables the bias, releases the trims, then the clamp.
`timescale 1ns / 1ps

module sequencer #(
    parameter int ClampCount = 2,     // cycles from trim release to clamp release
    parameter int AgeLimit = 7,       // cycles after en within which a bias start counts as normal
    parameter int RampHold = 2048     // cycles to wait after a late ready, longer than the slowest ramp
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

  localparam int CountWidth = $clog2(RampHold + ClampCount + 1);

  // CLOCK GATE AND RESETS
  // Every flop but the enable age is held while ready_n reads not ready, so a flop that
  // powered up in any state can neither drive a trim nor open the clamp.
  logic gated_clk;
  logic age_reset_n;
  logic run_reset_n;

  assign gated_clk = clk & en;
  assign age_reset_n = en;
  assign run_reset_n = en & ~ready_n;

  // ENABLE AGE
  logic [2:0] age;

  always_ff @(posedge gated_clk or negedge age_reset_n) begin
    if (!age_reset_n) age <= '0;
    else if (age != 3'(AgeLimit)) age <= age + 3'd1;
  end

  // READY SYNCHRONISER
  logic [1:0] ready_sync;
  logic ready;

  always_ff @(posedge gated_clk or negedge run_reset_n) begin
    if (!run_reset_n) ready_sync <= '0;
    else ready_sync <= {ready_sync[0], 1'b1};
  end

  assign ready = ready_sync[1];

  // RELEASE COUNT
  // A ready that comes late after en means a supply was still ramping, so the trims wait
  // RampHold cycles for the ramp to end.
  logic late;
  logic seen;
  logic [CountWidth-1:0] count;
  logic trims_on;
  logic released;

  always_ff @(posedge gated_clk or negedge run_reset_n) begin
    if (!run_reset_n) begin
      seen <= 1'b0;
      late <= 1'b0;
      count <= '0;
    end else if (ready) begin
      if (!seen) begin
        seen <= 1'b1;
        late <= (age == 3'(AgeLimit));
      end
      if (!released) count <= count + 1'b1;
    end
  end

  assign trims_on = ready && (seen ? (!late || count >= CountWidth'(RampHold))
                                   : (age != 3'(AgeLimit)));
  assign released = seen && (count >= (late ? CountWidth'(RampHold + ClampCount)
                                            : CountWidth'(ClampCount)));

  // DECODER
  // Code c = +/- trim leaves 31 - c units in the left ladder and 31 + c in the right; a
  // switch is on where its segment is out of the ladder.
  logic signed [6:0] code;
  logic [5:0] left;
  logic [5:0] right;

  assign code = trim_sign ? -$signed({2'b00, trim}) : $signed({2'b00, trim});
  assign left = 6'(7'sd31 - code);
  assign right = 6'(7'sd31 + code);

  // OUTPUTS
  logic drive;

  // The power gate's always-on cells make bias_en and the final clamp from en and ready_n,
  // so the clamp request here carries no en term and holds through a short en low pulse.
  assign drive = trims_on & en & ~ready_n;
  assign clamp = ~released;
  assign lset = drive ? ~left : '0;
  assign lrst = drive ? left : '0;
  assign rset = drive ? ~right : '0;
  assign rrst = drive ? right : '0;

endmodule
