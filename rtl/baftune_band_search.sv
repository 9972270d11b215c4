// Band search: the coarse code by successive approximation on the band counts.
`timescale 1ns/1ps

// The sequencer opens and closes each count window, steps index and writes the
// coarse code; this module holds the search's result so far and the counts it
// keeps, and decides each window's outcome on the edge that reads the count.
module baftune_band_search (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic [9:0] target,        // band count at the wanted frequency
  input  logic [9:0] band_count,
  input  logic [6:0] coarse,        // band counted in the window just closed
  input  logic [3:0] index,         // decision under way, 0 to 6, 7 for the band found, 8 for the band above
  input  logic       begin_search,  // the sequencer enters the search
  input  logic       read,          // the window's count is read on this edge
  output logic       again,         // another bit to decide: count coarse_next next
  output logic       fail,          // no band reaches the target: park
  output logic       above,         // count the band above the one found next (coarse_next)
  output logic [6:0] coarse_next,   // coarse code after the read: the next trial, or the band found
  output logic [8:0] detune_code    // fine code of the period calibration in the band found
);

  localparam logic [9:0] BAND_TOLERANCE = 10'd2;
  localparam logic [3:0] BAND_LAST      = 4'd8;    // seven decisions, the band found and the one above

  logic [6:0] base;           // search result so far
  logic [9:0] found_count;    // count of the band found, while the band above is counted
  logic [9:0] kept_count;     // count of the last band kept by the search
  logic [9:0] dropped_count;  // count of the last band dropped by the search

  // BAND DECISION
  // The search ends on the highest band at or below the target. Unless its count is
  // within one of the target, the band above is taken when it is nearer, so the fine
  // code never needs more than half a band step. The band found is the last one kept
  // and the band above it the last one dropped, so both counts are usually known when
  // the last bit is decided. A trial of bit 5 or 4 follows a coarse move of 32 or 16
  // codes and reads up to 5 counts off while the coarse DAC settles. When either band
  // was tried at bit 4 or above, both are counted again after a move of one code.
  logic       keep;
  logic [6:0] band_next;
  logic       trials_known;
  logic [6:0] found_band;
  logic [9:0] found_band_count;
  logic [9:0] above_count;
  logic       band_fail;
  logic       above_wanted;
  logic       upper_nearer;
  logic       take_above;
  logic [9:0] chosen_count;
  logic       band_near;

  assign keep             = band_count <= target;
  assign band_next        = keep ? coarse : base;
  assign trials_known     = index == 4'd6 && band_next[3:0] != 4'h0 && band_next[3:0] != 4'hF;
  assign found_band       = trials_known ? band_next : (index == BAND_LAST) ? coarse - 7'd1 : coarse;
  assign found_band_count = trials_known ? (keep ? band_count : kept_count) :
                            (index == BAND_LAST) ? found_count : band_count;
  assign above_count      = (trials_known && keep) ? dropped_count : band_count;
  assign band_fail        = (coarse == 7'd127 && band_count + BAND_TOLERANCE < target) ||
                            (coarse == 7'd0 && band_count > target + BAND_TOLERANCE);
  assign above_wanted     = found_band != 7'd127 && found_band_count + 10'd1 < target;
  assign upper_nearer     = {1'b0, above_count} + {1'b0, found_band_count} < {target, 1'b0};
  assign take_above       = (index == BAND_LAST || (trials_known && above_wanted)) && upper_nearer;
  assign chosen_count     = take_above ? above_count : found_band_count;
  assign band_near        = chosen_count + BAND_TOLERANCE > target && chosen_count < target + BAND_TOLERANCE;

  // A fast band is detuned upwards (lower fine code) and a slow one downwards, further when the
  // count sits within the tolerance of the target, so ckv stays clear of N times fref.
  always_comb
    if (chosen_count >= target) detune_code = band_near ? 9'd64 : 9'd128;
    else                        detune_code = band_near ? 9'd448 : 9'd384;

  // OUTCOME OF A READ
  assign again       = index < 4'd6 || (index == 4'd6 && !trials_known);
  assign fail        = index == 4'd7 && band_fail;
  assign above       = index == 4'd7 && above_wanted;
  assign coarse_next = again ? ((index == 4'd6) ? band_next : band_next | (7'd32 >> index)) :
                       above ? coarse + 7'd1 :
                       take_above ? found_band + 7'd1 : found_band;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      base          <= '0;
      found_count   <= '0;
      kept_count    <= '0;
      dropped_count <= '0;
    end else if (begin_search) begin
      base <= '0;
    end else if (read) begin
      if (index < 4'd7 && keep)  kept_count    <= band_count;
      if (index < 4'd7 && !keep) dropped_count <= band_count;
      if (again)
        base <= band_next;
      else if (above && !fail)
        found_count <= band_count;
    end

endmodule
