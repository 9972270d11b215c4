// Fine-gain calibration: pairs of open-loop jumps each way from the settled code.
`timescale 1ns/1ps

// The sequencer holds the loop open through each pair, steps timer and index and
// holds the code between the jumps; this module sets the jumps, keeps the walks
// they leave in the phase and turns their total into a gain.
module baftune_gain_calibration (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        ratio20,
  input  logic [11:0] taps_per_period,  // 1/16 tap
  input  logic        clear,            // the gain is measured afresh: totals and walk length
  input  logic        clear_totals,     // a survey measures in a neighbouring band
  input  logic        active,           // the sequencer runs the calibration
  input  logic        measuring,        // a pair is under way, loop open
  input  logic        surveying,
  input  logic [8:0]  timer,
  input  logic [3:0]  index,            // pair
  input  logic [8:0]  hold_code,
  input  logic [8:0]  integral_code,
  input  logic signed [6:0] tap_error,
  input  logic        saturated,
  output logic [8:0]  walk,             // cycles of each jump
  output logic [8:0]  centre,           // held code of the coming pair
  output logic [8:0]  jump_code,
  output logic        read,             // a read of the pair on this edge
  output logic [3:0]  pairs_last,
  output logic [15:0] gain_measured,    // 2^-16 tap a code a cycle
  output logic        gain_fail
);

  localparam logic [8:0] JUMP_CODES  = 9'd16;
  localparam logic [8:0] WALK_CYCLES = 9'd8;    // each way, doubled once or twice after the probe
  localparam logic [3:0] JUMP_PAIRS  = 4'd5;    // a probe and four measured pairs, two at 32 cycles

  logic signed [11:0] up_total;    // walk of the measured pairs, taps
  logic signed [11:0] down_total;  // walk of the pair's first jump, taps
  logic signed [6:0]  last_phase;
  logic [1:0]         walk_shift;  // walk of 8, 16 or 32 cycles

  logic stepping_up;
  logic up_first;

  assign walk        = WALK_CYCLES << walk_shift;
  assign up_first    = !index[0] || index == 4'd0;
  assign stepping_up = up_first == (!measuring || timer < walk - 9'd1);

  // Jump code of the walk from the code the loop has settled on. The pairs are
  // centred 0 to 3 codes above it, so their reads do not all round alike; the pair
  // cancels the offset itself.
  logic [1:0] centre_offset;
  logic [9:0] centre_sum;
  logic [9:0] jump_from;
  logic [9:0] jump_sum;

  assign centre_offset = {index[1] ~^ index[0], index[1]};  // 2, 0, 1, 3 by pair

  assign centre_sum = {1'b0, integral_code} + {8'd0, centre_offset};
  assign centre     = centre_sum[9] ? 9'd511 : centre_sum[8:0];
  assign jump_from  = measuring ? {1'b0, hold_code} : {1'b0, centre};
  assign jump_sum   = stepping_up ? jump_from + {1'b0, JUMP_CODES} : jump_from - {1'b0, JUMP_CODES};
  assign jump_code  = jump_sum[9] ? (stepping_up ? 9'd511 : 9'd0) : jump_sum[8:0];

  // A walk of 32 cycles needs two measured pairs only, which then walk as far as four of 16
  assign pairs_last = (walk_shift == 2'd2 || surveying) ? 4'd3 : JUMP_PAIRS;
  assign read       = timer == 9'd0 || timer == walk + 9'd1 || timer == 2 * walk + 9'd2;

  // Walk of a pair, counted positive, from the reads before, between and after
  logic signed [11:0] pair_sum;
  logic signed [11:0] pair_walk;

  assign pair_sum  = down_total + 12'(tap_error) - 12'(last_phase);
  assign pair_walk = up_first ? pair_sum : -pair_sum;

  // The measured pairs walk 2048 times the gain at 16 and 32 cycles and 1024 times
  // at 8, so the gain in 2^-16 is the total times 32 or 64. A survey measures two
  // pairs at every walk length, which halves the walk at 8 and 16 cycles.
  logic [17:0] gain_wide;
  logic [17:0] gain_low, gain_high;

  assign gain_wide = {6'd0, up_total} << ((walk_shift == 2'd2) ? 3'd5 :
                                          (walk_shift == 2'd1) ? (surveying ? 3'd6 : 3'd5) :
                                                                 (surveying ? 3'd7 : 3'd6));
  assign gain_measured = gain_wide[15:0];

  // The default gain is 1e-4 of the frequency a code, which is 8.25 (N = 20) or
  // 6.5 (N = 16) times taps_per_period in 2^-16 tap a code a cycle, so the
  // window of half to twice the default follows the tap at every corner.
  assign gain_low  = ratio20 ? 18'(({6'd0, taps_per_period} * 18'd33) >> 3) : 18'(({6'd0, taps_per_period} * 18'd13) >> 2);
  assign gain_high = ratio20 ? 18'(({6'd0, taps_per_period} * 18'd33) >> 1) : {6'd0, taps_per_period} * 18'd13;
  assign gain_fail = up_total < 0 || gain_wide < gain_low || gain_wide > gain_high;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      up_total   <= '0;
      down_total <= '0;
      last_phase <= '0;
      walk_shift <= '0;
    end else if (clear) begin
      up_total   <= '0;
      down_total <= '0;
      walk_shift <= '0;
    end else if (clear_totals) begin
      up_total   <= '0;
      down_total <= '0;
    end else if (active && measuring && !(read && saturated)) begin
      if (timer == 9'd0) begin
        last_phase <= tap_error;
      end else if (timer == walk + 9'd1) begin
        down_total <= 12'(last_phase) - 12'(tap_error);
        last_phase <= tap_error;
      end else if (timer == 2 * walk + 9'd2) begin
        if (index == 4'd0)
          walk_shift <= (pair_walk < 12'sd8) ? 2'd2 : (pair_walk < 12'sd16) ? 2'd1 : 2'd0;
        else
          up_total <= up_total + pair_walk;
      end
    end

endmodule
