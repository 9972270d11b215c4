// Start-up sequencer with the band search, calibrations, gears and drift tracker.
`timescale 1ns/1ps

module baftune_sequencer (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               ratio20,
  input  logic               preset_start,
  input  logic               track_start,
  input  logic               tracker,
  input  logic [6:0]         coarse_preset,
  input  logic [8:0]         fine_preset,
  input  logic [15:0]        step_up,            // 1/16 code
  input  logic [15:0]        step_down,          // 1/16 code
  input  logic               settled,
  input  logic               steady,             // near the lock threshold long enough for a relock
  input  logic               fault,
  input  logic               rail_end,
  input  logic signed [6:0]  tap_error,
  input  logic               saturated,
  input  logic               high_valid,
  input  logic [6:0]         high_length,
  input  logic               low_valid,
  input  logic [6:0]         low_length,
  input  logic [9:0]         band_count,
  input  logic [8:0]         fine,
  input  logic [11:0]        taps_per_period,    // 1/16 tap
  input  logic [12:0]        integral,           // 1/16 code
  input  logic [14:0]        code_per_tap,       // segment of the fine code, 2^-8 code per tap
  input  logic [1:0]         segment,            // of the fine code
  input  logic [15:0]        gain_table [4],     // fine_gain0 to 3
  output logic [3:0]         state,
  output logic               track,              // track gear, else acquire gear
  output logic               load,               // fine code and integral take load_code
  output logic [8:0]         load_code,
  output logic               open_loop,          // fine code takes open_code, integral kept
  output logic [8:0]         open_code,
  output logic               start,              // first update of a preset start
  output logic               update,             // filter updates the fine code
  output logic               hold,               // integral held, proportional path only
  output logic               move,               // integral moved by move_by
  output logic signed [16:0] move_by,            // 1/16 code
  output logic [6:0]         coarse,
  output logic               tdc_mode,
  output logic               counting,           // band-search window open in the coming cycle
  output logic [5:0]         flags,              // band, period, fine gain, step, rail, acquire
  output logic               taps_enable,
  output logic [11:0]        taps_result,
  output logic               gains_enable,       // all four segments
  output logic               segment_enable,     // the segment of the fine code only
  output logic               table_enable,       // every segment from table_values
  output logic [15:0]        table_values [4],
  output logic [15:0]        gains_result,
  output logic               steps_enable,
  output logic [15:0]        step_up_result,
  output logic [15:0]        step_down_result
);

  // STATE CODES
  localparam logic [3:0] STATE_IDLE    = 4'd0;
  localparam logic [3:0] STATE_START   = 4'd1;
  localparam logic [3:0] STATE_BAND    = 4'd2;
  localparam logic [3:0] STATE_PERIOD  = 4'd3;
  localparam logic [3:0] STATE_ACQUIRE = 4'd4;
  localparam logic [3:0] STATE_GAIN    = 4'd5;
  localparam logic [3:0] STATE_STEP    = 4'd6;
  localparam logic [3:0] STATE_TRACK   = 4'd7;
  localparam logic [3:0] STATE_PARK    = 4'd8;
  localparam logic [3:0] STATE_SURVEY  = 4'd9;

  // FLAG BITS
  localparam int FLAG_BAND    = 0;
  localparam int FLAG_PERIOD  = 1;
  localparam int FLAG_GAIN    = 2;
  localparam int FLAG_STEP    = 3;
  localparam int FLAG_RAIL    = 4;
  localparam int FLAG_ACQUIRE = 5;

  // TIMING AND LIMITS
  localparam logic [8:0]  START_CYCLES    = 9'd10;
  localparam logic [8:0]  WINDOW_CLOSE    = 9'd31;   // window of 32 cycles, read one cycle later
  localparam logic [8:0]  WINDOW_READ     = 9'd32;
  localparam logic [9:0]  BAND_TOLERANCE  = 10'd2;
  localparam logic [3:0]  BAND_LAST       = 4'd8;    // seven decisions, the band found and the one above
  localparam logic [1:0]  ATTEMPTS        = 2'd3;
  localparam logic [8:0]  SNAPSHOT_FIRST  = 9'd2;    // mode change settles over two samples
  localparam logic [8:0]  SNAPSHOT_LAST   = 9'd257;  // 256 snapshots
  localparam logic [4:0]  INTERVALS       = 5'd16;   // of each level
  localparam logic [8:0]  RELOCK_CYCLES   = 9'd255;
  localparam logic [8:0]  ACQUIRE_CYCLES  = 9'd255;
  localparam logic [8:0]  JUMP_CODES      = 9'd16;
  localparam logic [8:0]  WALK_CYCLES     = 9'd8;    // each way, doubled once or twice after the probe
  localparam logic [3:0]  JUMP_PAIRS      = 4'd5;    // a probe and four measured pairs, two at 32 cycles
  localparam logic [8:0]  NULL_START      = 9'd2;    // walk without hops, after the positioning cycle
  localparam logic [8:0]  NULL_END        = 9'd10;
  localparam logic [8:0]  HOP_CYCLES      = 9'd28;   // four hops each way after the null walk
  localparam logic [3:0]  HOP_GROUPS      = 4'd4;
  localparam logic [8:0]  HOLD_CYCLES     = 9'd4;    // proportional-only pull-in after a step group
  localparam logic [12:0] STEP_LOW        = 13'd1360;   // 85 codes at the default fine gain, 0.85 % of f
  localparam logic [12:0] STEP_HIGH       = 13'd5440;   // 340 codes, 3.4 % of f
  localparam logic [8:0]  HANDOVER_HIGH   = 9'd461;  // 90 % of the fine range
  localparam logic [8:0]  HANDOVER_LOW    = 9'd51;   // 10 %
  localparam logic [6:0]  RESIDUAL_CYCLES = 7'd64;  // track-gear cycles from a handover to its residual
  localparam logic [8:0]  MID_SCALE       = 9'd256;
  localparam logic [9:0]  SURVEY_HIGH     = 10'd479;  // highest lock code a survey band may need
  localparam logic [9:0]  SURVEY_LOW      = 10'd32;

  // REGISTERS
  logic [8:0]         timer;
  logic [3:0]         index;
  logic               measuring;      // calibration walk under way, loop open
  logic               tail;           // period calibration done, line back in phase mode
  logic               gain_done;
  logic               step_done;
  logic [6:0]         coarse_base;    // band-search result so far, or the coarse code hopped from
  logic [8:0]         hold_code;
  logic [10:0]        high_sum;
  logic [4:0]         high_count;
  logic [10:0]        low_sum;
  logic [4:0]         low_count;
  logic signed [11:0] up_total;       // taps, also the fine-gain walk
  logic signed [11:0] down_total;     // taps
  logic signed [6:0]  last_phase;
  logic               hop_up;
  logic signed [17:0] moved;          // integral after a handover, 1/16 code
  logic [9:0]         found_count;    // count of the band found, while the band above is counted
  logic [9:0]         kept_count;     // count of the last band kept by the search
  logic [9:0]         dropped_count;  // count of the last band dropped by the search
  logic [1:0]         attempts;       // starts since the last lock
  logic               first_up;       // step group hops up first
  logic [3:0]         rail_run;       // acquire cycles with the fine code at a rail
  logic [1:0]         walk_shift;     // fine-gain walk of 8, 16 or 32 cycles
  logic [6:0]         residual_wait;  // track-gear cycles left until a handover's residual is taken
  logic               surveying;      // fine-gain pairs in a neighbouring band
  logic [1:0]         survey_step;    // band above, band below, back to the band found
  logic               surveyed_up;
  logic               surveyed_down;
  logic [1:0]         main_segment;   // where the fine-gain calibration measured
  logic [8:0]         main_code;      // fine code of that measurement
  logic [1:0]         survey_segment; // where the survey measured
  logic               survey_failed;  // a survey read saturated, the table stays as it is
  logic [12:0]        home_integral;  // integral settled in the band found, restored after the survey

  // DERIVED VALUES
  logic [9:0]  target;
  logic [9:0]  rounded;
  logic [8:0]  integral_code;
  logic [8:0]  jump_code;
  logic        stepping_up;
  logic [8:0]  walk;
  logic        up_first;

  assign target        = ratio20 ? 10'd160 : 10'd128;
  assign rounded       = {1'b0, integral[12:4]} + {9'd0, integral[3]};
  assign integral_code = rounded[9] ? 9'd511 : rounded[8:0];
  assign walk          = WALK_CYCLES << walk_shift;
  assign up_first      = !index[0] || index == 4'd0;
  assign stepping_up   = up_first == (!measuring || timer < walk - 9'd1);

  // Jump code of the fine-gain walk from the code the loop has settled on. The
  // pairs are centred 0 to 3 codes above it, so their reads do not all round
  // alike; the pair cancels the offset itself.
  logic [1:0] centre_offset;
  logic [9:0] centre_sum;
  logic [8:0] centre;
  logic [9:0] jump_from;
  logic [9:0] jump_sum;

  assign centre_offset = {index[1] ~^ index[0], index[1]};  // 2, 0, 1, 3 by pair

  assign centre_sum = {1'b0, integral_code} + {8'd0, centre_offset};
  assign centre     = centre_sum[9] ? 9'd511 : centre_sum[8:0];
  assign jump_from  = measuring ? {1'b0, hold_code} : {1'b0, centre};
  assign jump_sum  = stepping_up ? jump_from + {1'b0, JUMP_CODES} : jump_from - {1'b0, JUMP_CODES};
  assign jump_code = jump_sum[9] ? (stepping_up ? 9'd511 : 9'd0) : jump_sum[8:0];

  // PERIOD INTERVALS
  logic        high_take, low_take;
  logic [10:0] high_sum_next, low_sum_next;
  logic [4:0]  high_count_next, low_count_next;
  logic        intervals_done;

  assign high_take       = high_valid && high_count < INTERVALS;
  assign low_take        = low_valid && low_count < INTERVALS;
  assign high_sum_next   = high_sum + (high_take ? {4'd0, high_length} : 11'd0);
  assign low_sum_next    = low_sum + (low_take ? {4'd0, low_length} : 11'd0);
  assign high_count_next = high_count + {4'd0, high_take};
  assign low_count_next  = low_count + {4'd0, low_take};
  assign intervals_done  = high_count_next == INTERVALS && low_count_next == INTERVALS;
  assign taps_result     = {1'b0, high_sum_next} + {1'b0, low_sum_next};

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
  logic [8:0] detune_code;

  assign keep             = band_count <= target;
  assign band_next        = keep ? coarse : coarse_base;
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

  // The step groups hold the fine code two codes off the settled one, alternately
  // up and down, so the phase drifts through the taps and the reads do not all
  // round the same way. The null walk takes the drift off.
  logic [8:0] dither_code;

  assign dither_code = index[0] ? (integral_code < 9'd2 ? 9'd0 : integral_code - 9'd2) :
                                  (integral_code >= 9'd510 ? 9'd511 : integral_code + 9'd2);

  // Half a band step towards the side with room, and the first hop the other way
  logic [9:0] half_step;
  logic [9:0] position_sum;
  logic [8:0] position_code;
  logic       hop_rising;

  // The first group takes half the step_up register, the later ones half the step
  // that the first group's four up hops measured.
  logic [15:0] first_codes;
  logic [9:0]  first_measured;
  logic [9:0]  first_half;

  assign first_codes    = (up_total < 0) ? 16'd0 : 16'((27'(up_total) * 27'(code_per_tap)) >> 11);
  assign first_measured = (first_codes > 16'd511) ? 10'd511 : first_codes[9:0];
  assign half_step      = (index == 4'd0) ? ((step_up[15:14] != 2'd0) ? 10'd511 : {1'b0, step_up[13:5]}) :
                          (index == 4'd1) ? first_measured : first_half;
  assign position_sum  = dither_code[8] ? {1'b0, dither_code} - half_step : {1'b0, dither_code} + half_step;
  assign position_code = position_sum[9] ? (dither_code[8] ? 9'd0 : 9'd511) : position_sum[8:0];
  assign hop_rising    = timer[1] == first_up;

  // A null walk of 4 taps or more (at a high fine gain) would carry the hops out of
  // the line, so the held code is corrected by the walk over the gain instead of
  // taking the walk off the totals.
  logic signed [7:0]  null_walk;
  logic               null_large;
  logic signed [27:0] null_product;
  logic signed [10:0] null_shift;
  logic signed [10:0] null_sum;
  logic [8:0]         null_code;

  assign null_walk    = 8'(tap_error) - 8'(last_phase);
  assign null_large   = null_walk >= 8'sd4 || null_walk <= -8'sd4;
  assign null_product = 28'(null_walk) * signed'({13'd0, code_per_tap}) + 28'sd1024;
  assign null_shift   = 11'(null_product >>> 11);
  assign null_sum     = signed'({2'b00, hold_code}) + null_shift;
  assign null_code    = (null_sum < 0) ? 9'd0 : (null_sum > 11'sd511) ? 9'd511 : null_sum[8:0];

  // A walk of 32 cycles needs two measured pairs only, which then walk as far as four of 16
  logic [3:0] pairs_last;

  assign pairs_last = (walk_shift == 2'd2 || surveying) ? 4'd3 : JUMP_PAIRS;

  // A band that leaves the fine code at a rail through 16 cycles of acquisition
  // is left for the next one, with the fine code back at mid-scale.
  logic rail_hop;

  assign rail_hop = state == STATE_ACQUIRE && run && !preset_start && !settled && rail_run == 4'd15 &&
                    ((fine == 9'd0 && coarse != 7'd127) || (fine == 9'd511 && coarse != 7'd0));

  // The lock detector's run goes on through the band move of a survey, so the survey
  // also waits for four samples taken after the move. Without that the first pair can
  // start on the frequency error that the move leaves and walk out of the line.
  logic relocked;

  assign relocked = steady && (!surveying || timer >= 9'd3);

  // SURVEY OF A NEIGHBOURING BAND
  // After the step calibration the lock point is moved one band up or down, as a
  // handover moves it, up from a code in the lower half of the range and down from
  // one in the upper half, so that the two measurements span most of the window.
  // Nothing is surveyed when neither side has a band and a lock code in range.
  function automatic logic [1:0] segment_of(input logic [10:0] code);
    if (code < 11'd160)      return 2'd0;
    else if (code < 11'd256) return 2'd1;
    else if (code < 11'd352) return 2'd2;
    else                     return 2'd3;
  endfunction

  logic [10:0]        survey_above, survey_below;
  logic [1:0]         above_segment, below_segment;
  logic               survey_up_ok, survey_down_ok;
  logic               survey_up, survey_down;
  logic signed [16:0] survey_move;
  logic               survey_moving;

  assign survey_above   = {2'b00, integral_code} + {1'b0, step_up[13:4]};
  assign survey_below   = {2'b00, integral_code} - {1'b0, step_down[13:4]};
  assign above_segment  = segment_of(survey_above);
  assign below_segment  = segment_of(survey_below);
  assign survey_up_ok   = coarse != 7'd127 && step_up[15:14] == 2'd0 && survey_above <= {1'b0, SURVEY_HIGH} &&
                          above_segment > main_segment;
  assign survey_down_ok = coarse != 7'd0 && step_down[15:14] == 2'd0 && !survey_below[10] &&
                          survey_below >= {1'b0, SURVEY_LOW} && below_segment < main_segment;
  assign survey_up      = survey_up_ok && (!survey_down_ok || !integral_code[8]);
  assign survey_down    = survey_down_ok && !survey_up;

  // The way back restores the integral that the band found had settled on. A move by the
  // band step would miss by the change of fine gain between the two lock codes (6 % at ff),
  // which the track gear takes about 100 cycles to pull in.
  assign survey_move   = (survey_step == 2'd0) ? (survey_up ? signed'({1'b0, step_up}) : -signed'({1'b0, step_down})) :
                         signed'({4'd0, home_integral}) - signed'({4'd0, integral});
  assign survey_moving = state == STATE_SURVEY &&
                         (survey_step == 2'd0 ? (survey_up || survey_down) : (surveyed_up || surveyed_down));

  // GAIN TABLE
  // Every segment takes the gain at its centre code on the line through both
  // measurements, placed at their codes. The codes lie a band step apart, so the
  // slope divides by the step register of the survey's direction. Its reciprocal
  // is ready 22 cycles after the move, well before the three survey pairs end.
  // Placing the measurements at their segment indices instead left the far
  // segments up to 40 % off at tt.
  logic [13:0]        survey_step_value;
  logic [12:0]        step_inverse;       // 2^20 / survey step in 1/16 code
  logic signed [16:0] gain_change;
  logic [15:0]        gain_main;
  logic [15:0]        gain_floor, gain_ceiling;

  assign survey_step_value = surveyed_up ? step_up[13:0] : step_down[13:0];

  baftune_reciprocal #(
    .DIVISOR_BITS(14), .QUOTIENT_BITS(13), .DIVIDEND_LOG2(20), .DIVISOR_MIN(256), .DIVISOR_RESET(2720)
  ) survey_inverse (
    .ckr(ckr), .rst_n(rst_n), .value(survey_step_value), .reciprocal(step_inverse)
  );

  assign gain_main    = gain_table[main_segment];
  assign gain_change  = signed'({1'b0, gain_table[survey_segment]}) - signed'({1'b0, gain_main});
  assign gain_floor   = {1'b0, gain_main[15:1]};
  assign gain_ceiling = gain_main[15] ? 16'hFFFF : {gain_main[14:0], 1'b0};

  // The first centre's scale, the step's reciprocal times its offset from the main
  // measurement, and the scale of the 96 codes between centres are registered, so that
  // the table takes two products of the gain change side by side instead of two in a
  // row. Both factors stand still long before the table is taken: main_code is set
  // ahead of the step calibration and step_inverse 22 cycles after the survey's move,
  // so the registered scales equal the present ones there.
  logic signed [23:0] first_scale;    // at most 8191 times 511, within 2^23
  logic signed [20:0] centre_scale;   // 96 times at most 8191, within 2^20
  logic signed [41:0] first_product;
  logic signed [41:0] centre_step;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      first_scale  <= '0;
      centre_scale <= '0;
    end else begin
      first_scale  <= 24'(signed'({11'd0, step_inverse}) * (24'sd112 - signed'({15'd0, main_code})));
      centre_scale <= 21'(signed'({8'd0, step_inverse}) * 21'sd96);
    end

  // gain_change times a scale is below 2^16 times 2^23
  assign first_product = 42'(gain_change) * 42'(first_scale);
  assign centre_step   = 42'(gain_change) * 42'(centre_scale);

  for (genvar s = 0; s < 4; s++) begin : table_line
    logic signed [41:0] product;
    logic signed [23:0] shifted;
    logic signed [23:0] value;

    if (s == 0)      assign product = first_product;
    else if (s == 1) assign product = first_product + centre_step;
    else if (s == 2) assign product = first_product + (centre_step <<< 1);
    else             assign product = first_product + centre_step + (centre_step <<< 1);
    assign shifted = 24'(product >>> 16);
    assign value   = signed'({8'd0, gain_main}) + (surveyed_up ? shifted : -shifted);
    assign table_values[s] = (value < signed'({8'd0, gain_floor})) ? gain_floor :
                             (value > signed'({8'd0, gain_ceiling})) ? gain_ceiling : value[15:0];
  end

  // FINE GAIN RESULT
  // The default gain is 1e-4 of the frequency a code, which is 8.25 (N = 20) or
  // 6.5 (N = 16) times taps_per_period in 2^-16 tap a code a cycle, so the
  // window of half to twice the default follows the tap at every corner.
  logic [17:0] gain_low, gain_high;
  logic [15:0] gain_default;

  assign gain_low  = ratio20 ? 18'(({6'd0, taps_per_period} * 18'd33) >> 3) : 18'(({6'd0, taps_per_period} * 18'd13) >> 2);
  assign gain_high = ratio20 ? 18'(({6'd0, taps_per_period} * 18'd33) >> 1) : {6'd0, taps_per_period} * 18'd13;

  // The default gain for the taps_per_period register as it stands, for the band-step window
  logic [17:0] gain_now_default;

  assign gain_now_default = ratio20 ? 18'(({6'd0, taps_per_period} * 18'd33) >> 2) :
                                      18'(({6'd0, taps_per_period} * 18'd13) >> 1);

  // The period calibration also sets every segment to the default gain for its
  // measured taps, so the acquire gear starts near its design bandwidth.
  logic [17:0] taps_wide;

  assign taps_wide    = {6'd0, taps_result};
  assign gain_default = ratio20 ? 16'((taps_wide * 18'd33) >> 2) : 16'((taps_wide * 18'd13) >> 1);

  // Walk of a pair, counted positive, from the reads before, between and after
  logic signed [11:0] pair_sum;
  logic signed [11:0] pair_walk;

  assign pair_sum  = down_total + 12'(tap_error) - 12'(last_phase);
  assign pair_walk = up_first ? pair_sum : -pair_sum;

  // The measured pairs walk 2048 times the gain at 16 and 32 cycles and 1024 times
  // at 8, so the gain in 2^-16 is the total times 32 or 64.
  logic [17:0] gain_measured;
  logic        gain_fail;

  // A survey measures two pairs at every walk length, which halves the walk at 8 and 16 cycles
  assign gain_measured = {6'd0, up_total} << ((walk_shift == 2'd2) ? 3'd5 :
                                              (walk_shift == 2'd1) ? (surveying ? 3'd6 : 3'd5) :
                                                                     (surveying ? 3'd7 : 3'd6));
  assign gains_result  = (state == STATE_PERIOD) ? gain_default : gain_measured[15:0];
  assign gain_fail     = up_total < 0 || gain_measured < gain_low || gain_measured > gain_high;

  // STEP RESULTS
  function automatic logic [15:0] step_codes(input logic signed [11:0] total, input logic [14:0] per_tap);
    logic [18:0] codes;
    if (total < 0) return 16'd0;
    codes = 19'((27'(total) * 27'(per_tap)) >> 8);
    return (codes > 19'd65535) ? 16'hFFFF : codes[15:0];
  endfunction

  logic [15:0] step_up_measured, step_down_measured;
  logic        step_fail;

  assign step_up_measured   = step_codes(up_total, code_per_tap);
  assign step_down_measured = step_codes(down_total, code_per_tap);
  // The band step is judged as a share of the frequency, so that the fine gain's spread over
  // corners and temperature (0.8 to 1.7e-4 of f a code on the schematic) does not carry it out
  // of its window: the step in codes times the segment's measured gain lies within half and
  // twice a default of 170 codes at the default gain, which is 1.7 % of f (the schematic's
  // steps near 0.8 and 1.0 GHz are 0.9 to 2.4 % of f at every corner and temperature end).
  logic [15:0] segment_gain;
  logic [31:0] step_up_share, step_down_share;   // 1/16 code times 2^-16 tap a code a cycle
  logic [31:0] share_low, share_high;

  assign segment_gain    = gain_table[segment];
  assign step_up_share   = 32'(step_up_measured) * 32'(segment_gain);
  assign step_down_share = 32'(step_down_measured) * 32'(segment_gain);
  assign share_low       = 32'(gain_now_default) * 32'(STEP_LOW);
  assign share_high      = 32'(gain_now_default) * 32'(STEP_HIGH);
  assign step_fail       = step_up_share < share_low || step_up_share > share_high ||
                           step_down_share < share_low || step_down_share > share_high;

  // TRACKER
  logic        handover_down, handover_up, handover;
  logic signed [17:0] residual;
  logic signed [17:0] correction;
  logic signed [17:0] corrected_up, corrected_down;

  assign handover_down = integral[12:4] >= HANDOVER_HIGH && coarse != 7'd0;
  assign handover_up   = integral[12:4] <= HANDOVER_LOW && coarse != 7'd127;
  assign handover      = tracker && residual_wait == 7'd0 && !fault && (handover_down || handover_up);
  assign move_by       = (state == STATE_SURVEY) ? survey_move :
                         handover_up ? signed'({1'b0, step_up}) : -signed'({1'b0, step_down});

  // Each residual corrects both directions by half, which keeps their difference
  assign residual       = signed'({5'd0, integral}) - moved;
  assign correction     = hop_up ? (residual >>> 1) : -(residual >>> 1);
  assign corrected_up   = signed'({2'b00, step_up}) + correction;
  assign corrected_down = signed'({2'b00, step_down}) + correction;

  logic [15:0] clamped_up, clamped_down;

  assign clamped_up   = corrected_up < 0 ? 16'd0 : corrected_up > 18'sd65535 ? 16'hFFFF : corrected_up[15:0];
  assign clamped_down = corrected_down < 0 ? 16'd0 : corrected_down > 18'sd65535 ? 16'hFFFF : corrected_down[15:0];

  // CONTROL DECODE
  // run acts on the edge after it is written, and the first update of a preset
  // start already uses the sample taken on the write edge.
  logic idle;

  assign idle  = state == STATE_IDLE;
  assign track = state == STATE_TRACK || (idle && preset_start && track_start);

  always_comb begin
    load         = 1'b0;
    load_code    = hold_code;
    open_loop    = 1'b0;
    open_code    = hold_code;
    start        = 1'b0;
    update       = 1'b0;
    hold         = 1'b0;
    move         = 1'b0;
    taps_enable  = 1'b0;
    gains_enable = 1'b0;
    segment_enable = 1'b0;
    table_enable   = 1'b0;
    steps_enable = 1'b0;
    step_up_result   = step_up_measured;
    step_down_result = step_down_measured;
    case (state)
      STATE_IDLE:
        if (run && preset_start) begin
          start     = 1'b1;
          update    = 1'b1;
          load_code = fine_preset;
        end else begin
          load      = 1'b1;
          load_code = run ? hold_code : fine_preset;
        end
      STATE_START, STATE_BAND, STATE_PARK:
        load = 1'b1;
      STATE_PERIOD: begin
        load        = 1'b1;
        taps_enable  = run && !tail && timer >= SNAPSHOT_FIRST && intervals_done;
        gains_enable = taps_enable;
      end
      STATE_ACQUIRE:
        if (rail_hop) begin
          load      = 1'b1;
          load_code = MID_SCALE;
        end else begin
          update = run;
        end
      STATE_GAIN:
        if (measuring) begin
          open_loop = 1'b1;
          open_code = (timer == walk - 9'd1 || timer >= 2 * walk) ? hold_code : jump_code;
        end else if (relocked && index != pairs_last) begin
          open_loop = 1'b1;
          open_code = jump_code;
        end else begin
          update         = run;
          gains_enable   = run && relocked && !gain_fail && !surveying;
          segment_enable = run && relocked && !gain_fail && surveying;
        end
      STATE_STEP:
        if (measuring) begin
          open_loop = 1'b1;
        end else if (settled && index != HOP_GROUPS) begin
          open_loop = 1'b1;
          open_code = position_code;
        end else begin
          // The hops leave the phase up to a period off with the frequency unchanged, so the
          // integral is held while the proportional path pulls the phase back. The loop then
          // settles without the slow integral tail that the phase step would otherwise cause.
          update       = run;
          hold         = index != 4'd0 && timer < HOLD_CYCLES;
          steps_enable = run && settled && !step_fail;
        end
      STATE_TRACK:
        if (run && handover) begin
          move = 1'b1;
        end else begin
          update = run;
          if (residual_wait == 7'd1 && !fault) begin
            steps_enable     = run;
            step_up_result   = clamped_up;
            step_down_result = clamped_down;
          end
        end
      STATE_SURVEY: begin
        move         = run && survey_moving;
        table_enable = run && survey_step == 2'd2 && (surveyed_up || surveyed_down) && !survey_failed;
      end
      default: ;
    endcase
  end

  // SEQUENCE
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state       <= STATE_IDLE;
      timer       <= '0;
      index       <= '0;
      measuring   <= 1'b0;
      tail        <= 1'b0;
      gain_done   <= 1'b0;
      step_done   <= 1'b0;
      coarse      <= 7'd64;
      coarse_base <= '0;
      hold_code   <= MID_SCALE;
      high_sum    <= '0;
      high_count  <= '0;
      low_sum     <= '0;
      low_count   <= '0;
      up_total    <= '0;
      down_total  <= '0;
      last_phase  <= '0;
      hop_up      <= 1'b0;
      moved       <= '0;
      found_count   <= '0;
      kept_count    <= '0;
      dropped_count <= '0;
      attempts    <= '0;
      first_up    <= 1'b0;
      rail_run    <= '0;
      first_half  <= '0;
      walk_shift  <= '0;
      residual_wait <= '0;
      surveying     <= 1'b0;
      survey_step   <= '0;
      surveyed_up   <= 1'b0;
      surveyed_down <= 1'b0;
      main_segment  <= '0;
      main_code     <= '0;
      survey_segment <= '0;
      survey_failed  <= 1'b0;
      home_integral  <= '0;
      tdc_mode    <= 1'b0;
      counting    <= 1'b0;
      flags       <= '0;
    end else if (!run) begin
      rail_run      <= '0;
      residual_wait <= '0;
      state     <= STATE_IDLE;
      timer     <= '0;
      measuring <= 1'b0;
      tail      <= 1'b0;
      hold_code <= MID_SCALE;
      tdc_mode  <= 1'b0;
      counting  <= 1'b0;
      if (idle) begin
        coarse <= coarse_preset;
        flags  <= '0;
      end
    end else begin
      if (rail_end && (update || move))
        flags[FLAG_RAIL] <= 1'b1;
      rail_run <= (state == STATE_ACQUIRE && !rail_hop && (fine == 9'd0 || fine == 9'd511)) ?
                  rail_run + {3'd0, rail_run != 4'd15} : 4'd0;

      // The residual wait runs in the track gear only and holds through a
      // re-acquisition, so a handover that lost lock still corrects the steps.
      if (state == STATE_TRACK && handover)
        residual_wait <= RESIDUAL_CYCLES;
      else if (state == STATE_TRACK && !fault && residual_wait != 7'd0)
        residual_wait <= residual_wait - 7'd1;
      else if (state != STATE_TRACK && state != STATE_ACQUIRE)
        residual_wait <= '0;

      case (state)
        // RUN WRITTEN
        STATE_IDLE:
          if (preset_start) begin
            coarse <= coarse_preset;
            state  <= track_start ? STATE_TRACK : STATE_ACQUIRE;
            timer  <= '0;
          end else begin
            coarse    <= 7'd64;
            gain_done <= 1'b0;
            step_done <= 1'b0;
            attempts  <= '0;
            timer     <= '0;
            state     <= STATE_START;
          end

        // BIAS AND OSCILLATOR SETTLE
        STATE_START:
          if (timer == START_CYCLES - 9'd1) begin
            state       <= STATE_BAND;
            coarse      <= 7'd64;
            coarse_base <= '0;
            counting    <= 1'b1;
            timer       <= '0;
            index       <= '0;
          end else begin
            timer <= timer + 9'd1;
          end

        // BAND SEARCH
        STATE_BAND: begin
          timer <= timer + 9'd1;
          if (timer == WINDOW_CLOSE)
            counting <= 1'b0;
          if (timer == WINDOW_READ) begin
            if (index < 4'd7 && keep)  kept_count    <= band_count;
            if (index < 4'd7 && !keep) dropped_count <= band_count;
            if (index < 4'd6 || (index == 4'd6 && !trials_known)) begin
              coarse_base <= band_next;
              coarse      <= (index == 4'd6) ? band_next : band_next | (7'd32 >> index);
              counting    <= 1'b1;
              timer       <= '0;
              index       <= index + 4'd1;
            end else if (index == 4'd7 && band_fail) begin
              flags[FLAG_BAND] <= 1'b1;
              state            <= STATE_PARK;
            end else if (index == 4'd7 && above_wanted) begin
              found_count <= band_count;
              coarse      <= coarse + 7'd1;
              counting    <= 1'b1;
              timer       <= '0;
              index       <= BAND_LAST;
            end else begin
              coarse     <= take_above ? found_band + 7'd1 : found_band;
              state      <= STATE_PERIOD;
              hold_code  <= detune_code;
              tdc_mode   <= 1'b1;
              timer      <= '0;
              tail       <= 1'b0;
              high_sum   <= '0;
              high_count <= '0;
              low_sum    <= '0;
              low_count  <= '0;
            end
          end
        end

        // PERIOD CALIBRATION
        STATE_PERIOD:
          if (tail) begin
            timer <= timer + 9'd1;
            if (timer == 9'd1) begin
              state <= STATE_ACQUIRE;
              timer <= '0;
            end
          end else begin
            timer <= timer + 9'd1;
            if (timer >= SNAPSHOT_FIRST) begin
              high_sum   <= high_sum_next;
              high_count <= high_count_next;
              low_sum    <= low_sum_next;
              low_count  <= low_count_next;
              if (intervals_done) begin
                tail      <= 1'b1;
                timer     <= '0;
                tdc_mode  <= 1'b0;
                hold_code <= MID_SCALE;
              end else if (timer == SNAPSHOT_LAST) begin
                flags[FLAG_PERIOD] <= 1'b1;
                state              <= STATE_PARK;
                tdc_mode           <= 1'b0;
                hold_code          <= MID_SCALE;
              end
            end
          end

        // ACQUIRE GEAR
        STATE_ACQUIRE:
          if (settled) begin
            timer      <= '0;
            index      <= '0;
            measuring  <= 1'b0;
            up_total   <= '0;
            down_total <= '0;
            walk_shift <= '0;
            if (preset_start || (gain_done && step_done)) begin
              state    <= STATE_TRACK;
              attempts <= '0;
            end
            else if (!gain_done) state <= STATE_GAIN;
            else                 state <= STATE_STEP;
          end else if (rail_hop) begin
            coarse <= fine[8] ? coarse - 7'd1 : coarse + 7'd1;
            timer  <= '0;
          end else if (!preset_start && timer == ACQUIRE_CYCLES) begin
            timer <= '0;
            if (attempts == ATTEMPTS - 2'd1) begin
              flags[FLAG_ACQUIRE] <= 1'b1;
              state               <= STATE_PARK;
              hold_code           <= MID_SCALE;
            end else begin
              attempts <= attempts + 2'd1;
              state    <= STATE_START;
            end
          end else begin
            timer <= timer + 9'd1;
          end

        // FINE-GAIN CALIBRATION
        // A pair of jumps each way from the same code cancels the frequency error
        // that the relock leaves. The pairs alternate which way they jump first,
        // which cancels a steady drift of that error as well. A cycle at the held
        // code follows each jump, so a read never splits a jump at the ckr delay.
        STATE_GAIN:
          if (measuring) begin
            timer <= timer + 9'd1;
            if ((timer == 9'd0 || timer == walk + 9'd1 || timer == 2 * walk + 9'd2) && saturated && surveying) begin
              survey_failed <= 1'b1;
              surveying     <= 1'b0;
              measuring     <= 1'b0;
              timer         <= '0;
              state         <= STATE_SURVEY;
            end else if ((timer == 9'd0 || timer == walk + 9'd1 || timer == 2 * walk + 9'd2) && saturated) begin
              flags[FLAG_GAIN] <= 1'b1;
              state            <= STATE_PARK;
              measuring        <= 1'b0;
              hold_code        <= MID_SCALE;
            end else if (timer == 9'd0) begin
              last_phase <= tap_error;
            end else if (timer == walk + 9'd1) begin
              down_total <= 12'(last_phase) - 12'(tap_error);
              last_phase <= tap_error;
            end else if (timer == 2 * walk + 9'd2) begin
              if (index == 4'd0)
                walk_shift <= (pair_walk < 12'sd8) ? 2'd2 : (pair_walk < 12'sd16) ? 2'd1 : 2'd0;
              else
                up_total <= up_total + pair_walk;
              measuring <= 1'b0;
              timer     <= '0;
              index     <= index + 4'd1;
            end
          end else if (relocked) begin
            timer <= '0;
            if (index != pairs_last) begin
              measuring <= 1'b1;
              hold_code <= centre;
            end else if (gain_fail) begin
              flags[FLAG_GAIN] <= 1'b1;
              state            <= STATE_PARK;
              hold_code        <= MID_SCALE;
            end else if (surveying) begin
              surveying      <= 1'b0;
              survey_segment <= segment;
              state          <= STATE_SURVEY;
            end else begin
              main_segment <= segment;
              main_code    <= integral_code;
              gain_done  <= 1'b1;
              state      <= STATE_STEP;
              index      <= '0;
              up_total   <= '0;
              down_total <= '0;
            end
          end else if (timer == RELOCK_CYCLES) begin
            timer <= '0;
            if (attempts == ATTEMPTS - 2'd1) begin
              flags[FLAG_ACQUIRE] <= 1'b1;
              state               <= STATE_PARK;
              hold_code           <= MID_SCALE;
            end else begin
              attempts <= attempts + 2'd1;
              state    <= STATE_START;
            end
          end else begin
            timer <= timer + 9'd1;
          end

        // STEP CALIBRATION
        // The group starts with one cycle at half a band step off the held code,
        // so the hops that follow swing the phase either side of the line centre.
        // A hop is set on the edge after a read and undone on the next. It shows
        // whole in the read two reads later, however late ckr is, because that
        // sample is taken a full cycle after the hop ends. Each read spans two
        // cycles of the frequency error left by the relock. The null walk before
        // the hops measures that error over eight cycles and is taken off both
        // totals.
        STATE_STEP:
          if (measuring) begin
            timer <= timer + 9'd1;
            if (timer[0]) begin
              if (timer > NULL_END && timer < HOP_CYCLES - 9'd2)
                coarse <= hop_rising ? coarse_base + 7'd1 : coarse_base - 7'd1;
            end else if (timer == NULL_START || timer >= NULL_END) begin
              coarse     <= coarse_base;
              last_phase <= tap_error;
              if (timer == NULL_END && null_large) begin
                hold_code <= null_code;
              end else if (timer == NULL_END) begin
                up_total   <= up_total - 12'(tap_error) + 12'(last_phase);
                down_total <= down_total + 12'(tap_error) - 12'(last_phase);
              end else if (timer > NULL_END + 9'd2) begin
                if (hop_rising) up_total   <= up_total + 12'(tap_error) - 12'(last_phase);
                else            down_total <= down_total + 12'(last_phase) - 12'(tap_error);
              end
              if (saturated) begin
                flags[FLAG_STEP] <= 1'b1;
                state            <= STATE_PARK;
                measuring        <= 1'b0;
                hold_code        <= MID_SCALE;
                coarse           <= coarse_base;
              end else if (timer == HOP_CYCLES) begin
                measuring <= 1'b0;
                timer     <= '0;
                index     <= index + 4'd1;
              end
            end
          end else if (settled) begin
            timer <= '0;
            if (index != HOP_GROUPS) begin
              if (coarse == 7'd0 || coarse == 7'd127) begin
                flags[FLAG_STEP] <= 1'b1;
                state            <= STATE_PARK;
                hold_code        <= MID_SCALE;
              end else begin
                measuring   <= 1'b1;
                hold_code   <= dither_code;
                coarse_base <= coarse;
                first_up    <= !dither_code[8];
                if (index == 4'd1)
                  first_half <= first_measured;
              end
            end else if (step_fail) begin
              flags[FLAG_STEP] <= 1'b1;
              state            <= STATE_PARK;
              hold_code        <= MID_SCALE;
            end else begin
              step_done     <= 1'b1;
              state         <= STATE_SURVEY;
              survey_step   <= '0;
              surveyed_up   <= 1'b0;
              surveyed_down <= 1'b0;
              survey_failed <= 1'b0;
            end
          end else if (timer == RELOCK_CYCLES) begin
            timer <= '0;
            if (attempts == ATTEMPTS - 2'd1) begin
              flags[FLAG_ACQUIRE] <= 1'b1;
              state               <= STATE_PARK;
              hold_code           <= MID_SCALE;
            end else begin
              attempts <= attempts + 2'd1;
              state    <= STATE_START;
            end
          end else begin
            timer <= timer + 9'd1;
          end

        // TRACK GEAR AND DRIFT TRACKER
        STATE_TRACK:
          if (fault) begin
            state <= STATE_ACQUIRE;
            timer <= '0;
          end else if (handover) begin
            coarse <= handover_up ? coarse + 7'd1 : coarse - 7'd1;
            hop_up <= handover_up;
            moved  <= signed'({5'd0, integral}) + 18'(move_by);
          end

        // SURVEY
        STATE_SURVEY:
          if (survey_step == 2'd2 || !survey_moving) begin
            if (surveyed_up)        coarse <= coarse - 7'd1;
            else if (surveyed_down) coarse <= coarse + 7'd1;
            attempts <= '0;
            state    <= STATE_TRACK;
          end else begin
            survey_step   <= 2'd2;
            home_integral <= integral;
            coarse        <= survey_up ? coarse + 7'd1 : coarse - 7'd1;
            surveyed_up   <= survey_up;
            surveyed_down <= survey_down;
            surveying     <= 1'b1;
            state         <= STATE_GAIN;
            index         <= 4'd0;
            timer         <= '0;
            measuring     <= 1'b0;
            up_total      <= '0;
            down_total    <= '0;
          end

        STATE_PARK: ;

        default:
          state <= STATE_IDLE;
      endcase
    end

endmodule
