// Band-step calibration: groups of one-cycle hops to the bands either side, read in the phase.
`timescale 1ns/1ps

// The sequencer opens the loop for each group, steps timer and index and writes the
// codes that this module sets; the module keeps the walks of the hops each way and
// turns them into the band steps in fine codes on the shared engine. The first group's
// up walk is converted before the second group is placed, both walks after the last
// group, and the band-step window is checked while the survey runs.
module baftune_step_calibration (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        ratio20,
  input  logic        clear,           // the steps are measured afresh
  input  logic        active,          // the sequencer runs the calibration
  input  logic        measuring,       // a group is under way, loop open
  input  logic        begin_group,     // a group starts on this edge from the code settled in coarse
  input  logic [8:0]  timer,
  input  logic [3:0]  index,           // group
  input  logic [6:0]  coarse,
  input  logic [8:0]  hold_code,
  input  logic [8:0]  integral_code,
  input  logic signed [6:0] tap_error,
  input  logic [14:0] code_per_tap,    // segment of the fine code, 2^-8 code per tap
  input  logic [1:0]  segment,         // of the fine code
  input  logic [15:0] gain_table [4],  // 2^-16 tap a code a cycle
  input  logic [11:0] taps_per_period, // 1/16 tap
  input  logic [15:0] step_up,         // register, 1/16 code
  input  logic        check,           // the step registers take the measured steps on this edge
  input  logic        grant,           // the engine is free for a first job
  input  logic        engine_done,
  input  logic [41:0] engine_product,
  output logic        engine_start,
  output logic [23:0] operand,
  output logic [31:0] argument,
  output logic        running,         // a job of the calibration is in the engine
  output logic        busy,            // a job is waiting or under way
  output logic [8:0]  dither_code,     // held code of the coming group
  output logic [8:0]  position_code,   // half a band step off it, for the positioning cycle
  output logic        read,            // a read of the group on this edge, coarse back at base
  output logic        hop,             // a hop is set on this edge, coarse at hop_coarse
  output logic [6:0]  base,            // band hopped from
  output logic [6:0]  hop_coarse,
  output logic        null_large,      // the null walk corrects the held code to null_code
  output logic [8:0]  null_code,
  output logic [15:0] step_up_measured,
  output logic [15:0] step_down_measured,
  output logic        step_fail        // from the last check
);

  localparam logic [8:0]  NULL_START = 9'd2;    // walk without hops, after the positioning cycle
  localparam logic [8:0]  NULL_END   = 9'd10;
  localparam logic [8:0]  HOP_CYCLES = 9'd28;   // four hops each way after the null walk
  localparam logic [3:0]  HOP_GROUPS = 4'd4;
  localparam logic [10:0] STEP_LOW   = 11'd1360;   // 85 codes at the default fine gain, 0.85 % of f; 3.4 % is four times it

  logic signed [11:0] up_total;    // taps
  logic signed [11:0] down_total;  // taps
  logic signed [6:0]  last_phase;
  logic               first_up;    // the group hops up first
  logic [9:0]         first_half;  // half the step of the first group's up hops, codes

  // The groups hold the fine code two codes off the settled one, alternately up and
  // down, so the phase drifts through the taps and the reads do not all round the
  // same way. The null walk takes the drift off.
  assign dither_code = index[0] ? (integral_code < 9'd2 ? 9'd0 : integral_code - 9'd2) :
                                  (integral_code >= 9'd510 ? 9'd511 : integral_code + 9'd2);

  // Half a band step towards the side with room, and the first hop the other way.
  // The first group takes half the step_up register, the later ones half the step
  // that the first group's four up hops measured.
  logic [9:0]  half_step;
  logic [9:0]  position_sum;
  logic        hop_rising;

  assign half_step     = (index == 4'd0) ? ((step_up[15:14] != 2'd0) ? 10'd511 : {1'b0, step_up[13:5]}) :
                         first_half;
  assign position_sum = dither_code[8] ? {1'b0, dither_code} - half_step : {1'b0, dither_code} + half_step;
  assign position_code = position_sum[9] ? (dither_code[8] ? 9'd0 : 9'd511) : position_sum[8:0];
  assign hop_rising    = timer[1] == first_up;

  // A hop is set on the edge after a read and undone on the next.
  assign read       = !timer[0] && (timer == NULL_START || timer >= NULL_END);
  assign hop        = timer[0] && timer > NULL_END && timer < HOP_CYCLES - 9'd2;
  assign hop_coarse = hop_rising ? base + 7'd1 : base - 7'd1;

  // A null walk of 4 taps or more (at a high fine gain) would carry the hops out of
  // the line, so the held code is corrected by the walk over the gain instead of
  // taking the walk off the totals.
  logic signed [7:0]  null_walk;
  logic signed [27:0] null_product;
  logic signed [10:0] null_shift;
  logic signed [10:0] null_sum;

  assign null_walk    = 8'(tap_error) - 8'(last_phase);
  assign null_large   = null_walk >= 8'sd4 || null_walk <= -8'sd4;
  assign null_product = 28'(null_walk) * signed'({13'd0, code_per_tap}) + 28'sd1024;
  assign null_shift   = 11'(null_product >>> 11);
  assign null_sum     = signed'({2'b00, hold_code}) + null_shift;
  assign null_code    = (null_sum < 0) ? 9'd0 : (null_sum > 11'sd511) ? 9'd511 : null_sum[8:0];

  // ENGINE JOBS
  localparam logic [2:0] JOB_FIRST      = 3'd0;  // first group's up walk, for the later groups' half step
  localparam logic [2:0] JOB_UP         = 3'd1;  // the band steps in codes
  localparam logic [2:0] JOB_DOWN       = 3'd2;
  localparam logic [2:0] JOB_WINDOW     = 3'd3;  // the default gain times the window's low end
  localparam logic [2:0] JOB_SHARE_UP   = 3'd4;  // each step times the segment's gain
  localparam logic [2:0] JOB_SHARE_DOWN = 3'd5;

  logic        first_pending, codes_pending, check_pending;
  logic [2:0]  job;
  logic [1:0]  check_segment;   // segment of the fine code when the steps were taken
  logic [27:0] share_low;       // default gain times 1360; four times it is the high end
  logic        group_end;
  logic        applying;
  logic        starting;

  assign group_end = active && measuring && read && timer == HOP_CYCLES;
  assign applying  = running && engine_done;
  assign starting  = !running && grant && (first_pending || codes_pending || check_pending);
  assign busy      = running || first_pending || codes_pending || check_pending;

  // The band step is judged as a share of the frequency, so that the fine gain's spread over
  // corners and temperature (0.8 to 1.7e-4 of f a code on the schematic) does not carry it out
  // of its window: the step in codes times the segment's measured gain lies within half and
  // twice a default of 170 codes at the default gain, which is 1.7 % of f (the schematic's
  // steps near 0.8 and 1.0 GHz are 0.9 to 2.4 % of f at every corner and temperature end).
  logic [15:0] gain_now_default;   // default gain for the taps_per_period register as it stands

  assign gain_now_default = ratio20 ? 16'(({6'd0, taps_per_period} * 18'd33) >> 2) :
                                      16'(({6'd0, taps_per_period} * 18'd13) >> 1);

  function automatic logic [31:0] walk_argument(input logic signed [11:0] total);
    return (total < 0) ? 32'd0 : {20'd0, total};
  endfunction

  function automatic logic [15:0] step_codes(input logic [41:0] product);
    return (product[41:24] != 18'd0) ? 16'hFFFF : product[23:8];
  endfunction

  logic [31:0] share;
  logic        share_outside;

  assign share         = engine_product[31:0];
  assign share_outside = {4'd0, share} < {8'd0, share_low} || {4'd0, share} > {6'd0, share_low, 2'b00};

  always_comb begin
    engine_start = 1'b0;
    operand      = {9'd0, code_per_tap};
    argument     = '0;
    if (starting) begin
      engine_start = 1'b1;
      if (first_pending || codes_pending) begin
        argument = walk_argument(up_total);
      end else begin
        operand  = {8'd0, gain_now_default};
        argument = {21'd0, STEP_LOW};
      end
    end else if (applying)
      case (job)
        JOB_UP: begin
          engine_start = 1'b1;
          argument     = walk_argument(down_total);
        end
        JOB_WINDOW: begin
          engine_start = 1'b1;
          operand      = {8'd0, gain_table[check_segment]};
          argument     = {16'd0, step_up_measured};
        end
        JOB_SHARE_UP: begin
          engine_start = 1'b1;
          operand      = {8'd0, gain_table[check_segment]};
          argument     = {16'd0, step_down_measured};
        end
        default: ;
      endcase
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      first_pending      <= 1'b0;
      codes_pending      <= 1'b0;
      check_pending      <= 1'b0;
      running            <= 1'b0;
      job                <= JOB_FIRST;
      check_segment      <= '0;
      share_low          <= '0;
      first_half         <= '0;
      step_up_measured   <= '0;
      step_down_measured <= '0;
      step_fail          <= 1'b0;
    end else if (clear) begin
      first_pending <= 1'b0;
      codes_pending <= 1'b0;
      check_pending <= 1'b0;
      running       <= 1'b0;
      step_fail     <= 1'b0;
    end else begin
      if (group_end && index == 4'd0)
        first_pending <= 1'b1;
      if (group_end && index == HOP_GROUPS - 4'd1)
        codes_pending <= 1'b1;
      if (check) begin
        check_pending <= 1'b1;
        check_segment <= segment;
      end

      if (starting) begin
        running <= 1'b1;
        if (first_pending) begin
          first_pending <= 1'b0;
          job           <= JOB_FIRST;
        end else if (codes_pending) begin
          codes_pending <= 1'b0;
          job           <= JOB_UP;
        end else begin
          check_pending <= 1'b0;
          step_fail     <= 1'b0;
          job           <= JOB_WINDOW;
        end
      end else if (applying)
        case (job)
          JOB_FIRST: begin
            first_half <= (engine_product[41:20] != 22'd0) ? 10'd511 : {1'b0, engine_product[19:11]};
            running    <= 1'b0;
          end
          JOB_UP: begin
            step_up_measured <= step_codes(engine_product);
            job              <= JOB_DOWN;
          end
          JOB_DOWN: begin
            step_down_measured <= step_codes(engine_product);
            running            <= 1'b0;
          end
          JOB_WINDOW: begin
            share_low <= engine_product[27:0];
            job       <= JOB_SHARE_UP;
          end
          JOB_SHARE_UP: begin
            step_fail <= share_outside;
            job       <= JOB_SHARE_DOWN;
          end
          default: begin
            step_fail <= step_fail || share_outside;
            running   <= 1'b0;
          end
        endcase
    end

  // The null walk before the hops measures the frequency error that the relock
  // leaves, over eight cycles, and is taken off both totals.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      up_total   <= '0;
      down_total <= '0;
      last_phase <= '0;
      first_up   <= 1'b0;
      base       <= '0;
    end else if (clear) begin
      up_total   <= '0;
      down_total <= '0;
    end else if (active && measuring && read) begin
      last_phase <= tap_error;
      if (timer == NULL_END && !null_large) begin
        up_total   <= up_total - 12'(tap_error) + 12'(last_phase);
        down_total <= down_total + 12'(tap_error) - 12'(last_phase);
      end else if (timer > NULL_END + 9'd2) begin
        if (hop_rising) up_total   <= up_total + 12'(tap_error) - 12'(last_phase);
        else            down_total <= down_total + 12'(last_phase) - 12'(tap_error);
      end
    end else if (begin_group) begin
      base     <= coarse;
      first_up <= !dither_code[8];
    end

endmodule
