// Start-up sequencer: the states from reset through the band search and calibrations to the track gear.
// The band search, the calibrations, the survey and the drift tracker are modules of their own.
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
  input  logic [3:0]         fine_gain_written,
  input  logic               taps_written,
  output logic [12:0]        period_reciprocal,  // 2^20 / taps_per_period
  output logic [14:0]        code_per_tap [4],   // 1 / fine gain, 2^-8 code per tap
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
  output logic               table_enable,       // one segment of the survey's table
  output logic [1:0]         table_segment,
  output logic [15:0]        table_value,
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
  localparam logic [3:0]  BAND_LAST       = 4'd8;    // seven decisions, the band found and the one above
  localparam logic [1:0]  ATTEMPTS        = 2'd3;
  localparam logic [8:0]  SNAPSHOT_FIRST  = 9'd2;    // mode change settles over two samples
  localparam logic [8:0]  SNAPSHOT_LAST   = 9'd257;  // 256 snapshots
  localparam logic [8:0]  RELOCK_CYCLES   = 9'd255;
  localparam logic [8:0]  ACQUIRE_CYCLES  = 9'd255;
  localparam logic [8:0]  NULL_END        = 9'd10;   // read that ends the null walk of a step group
  localparam logic [8:0]  HOP_CYCLES      = 9'd28;   // four hops each way after the null walk
  localparam logic [3:0]  HOP_GROUPS      = 4'd4;
  localparam logic [8:0]  HOLD_CYCLES     = 9'd4;    // proportional-only pull-in after a step group
  localparam logic [8:0]  MID_SCALE       = 9'd256;

  // REGISTERS
  logic [8:0]         timer;
  logic [3:0]         index;
  logic               measuring;      // calibration walk under way, loop open
  logic               tail;           // period calibration done, line back in phase mode
  logic               gain_done;
  logic               step_done;
  logic [8:0]         hold_code;
  logic [1:0]         attempts;       // starts since the last lock
  logic [3:0]         rail_run;       // acquire cycles with the fine code at a rail
  logic               surveying;      // fine-gain pairs in a neighbouring band
  logic               table_measured; // the gain table holds a measurement since the run began

  // SHARED ENGINE AND ITS CLIENTS
  logic        engine_busy, engine_done;
  logic [41:0] engine_product;
  logic [15:0] engine_quotient;
  logic [23:0] engine_operand;
  logic        step_start, step_running, step_busy;
  logic [23:0] step_operand;
  logic [31:0] step_argument;
  logic        survey_start, survey_divide, survey_running, survey_busy;
  logic [23:0] survey_operand;
  logic [31:0] survey_argument;
  logic        tracker_start, tracker_divide, tracker_abort, tracker_running;
  logic [23:0] tracker_operand;
  logic [31:0] tracker_argument;
  logic        reciprocal_start, reciprocal_running, reciprocal_busy;
  logic [23:0] reciprocal_operand;
  logic [31:0] reciprocal_argument;
  logic        engine_free;    // no client's job is in the engine

  assign engine_free = !(reciprocal_running || step_running || survey_running || tracker_running);

  // CLOCK GATES
  // The start-up blocks hold still in the track gear and in park once the engine has
  // nothing of theirs, and the reciprocals between register writes.
  logic startup_clock;
  logic reciprocal_clock;

  baftune_clock_gate startup_gate (
    .clock  (ckr),
    .enable ((state != STATE_TRACK && state != STATE_PARK) || step_busy || survey_busy),
    .gated  (startup_clock)
  );

  baftune_clock_gate reciprocal_gate (
    .clock  (ckr),
    .enable (reciprocal_busy || taps_written || fine_gain_written != 4'd0),
    .gated  (reciprocal_clock)
  );

  // DERIVED VALUES
  logic [9:0]  target;
  logic [9:0]  rounded;
  logic [8:0]  integral_code;

  assign target        = ratio20 ? 10'd160 : 10'd128;
  assign rounded       = {1'b0, integral[12:4]} + {9'd0, integral[3]};
  assign integral_code = rounded[9] ? 9'd511 : rounded[8:0];

  // BAND SEARCH
  logic       band_again, band_fail, band_above;
  logic [6:0] band_coarse;
  logic [8:0] detune_code;

  baftune_band_search band_search (
    .ckr          (startup_clock),
    .rst_n        (rst_n),
    .target       (target),
    .band_count   (band_count),
    .coarse       (coarse),
    .index        (index),
    .begin_search (run && state == STATE_START && timer == START_CYCLES - 9'd1),
    .read         (run && state == STATE_BAND && timer == WINDOW_READ),
    .again        (band_again),
    .fail         (band_fail),
    .above        (band_above),
    .coarse_next  (band_coarse),
    .detune_code  (detune_code)
  );

  // PERIOD CALIBRATION
  logic        period_take;
  logic        intervals_done;
  logic [15:0] gain_default;

  assign period_take = run && state == STATE_PERIOD && !tail && timer >= SNAPSHOT_FIRST;

  baftune_period_calibration period_calibration (
    .ckr            (startup_clock),
    .rst_n          (rst_n),
    .ratio20        (ratio20),
    .clear          (run && state == STATE_BAND && timer == WINDOW_READ && !band_again && !band_fail && !band_above),
    .take           (period_take),
    .high_valid     (high_valid),
    .high_length    (high_length),
    .low_valid      (low_valid),
    .low_length     (low_length),
    .intervals_done (intervals_done),
    .taps_result    (taps_result),
    .gain_default   (gain_default)
  );

  // FINE-GAIN CALIBRATION
  logic        acquired;            // the acquire gear hands over to the calibrations or the track gear
  logic        relocked;
  logic [8:0]  walk;
  logic [8:0]  centre;
  logic [8:0]  jump_code;
  logic        gain_read;
  logic [3:0]  pairs_last;
  logic [15:0] gain_measured;
  logic        gain_fail;
  logic        gain_ends;           // the last pair's relock, with the gain within its window
  logic        survey_leave, survey_up, surveyed_up, surveyed_down, survey_moving;
  logic signed [16:0] survey_move;

  assign acquired  = run && state == STATE_ACQUIRE && settled;
  assign gain_ends = run && state == STATE_GAIN && !measuring && relocked && index == pairs_last && !gain_fail;

  baftune_gain_calibration gain_calibration (
    .ckr             (startup_clock),
    .rst_n           (rst_n),
    .ratio20         (ratio20),
    .taps_per_period (taps_per_period),
    .clear           (acquired),
    .clear_totals    (run && state == STATE_SURVEY && !survey_leave),
    .active          (run && state == STATE_GAIN),
    .measuring       (measuring),
    .surveying       (surveying),
    .timer           (timer),
    .index           (index),
    .hold_code       (hold_code),
    .integral_code   (integral_code),
    .tap_error       (tap_error),
    .saturated       (saturated),
    .walk            (walk),
    .centre          (centre),
    .jump_code       (jump_code),
    .read            (gain_read),
    .pairs_last      (pairs_last),
    .gain_measured   (gain_measured),
    .gain_fail       (gain_fail)
  );

  // The lock detector's run goes on through the band move of a survey, so the survey
  // also waits for four samples taken after the move. Without that the first pair can
  // start on the frequency error that the move leaves and walk out of the line.
  assign relocked = steady && (!surveying || timer >= 9'd3);

  // STEP CALIBRATION
  logic        step_begin;
  logic [8:0]  dither_code;
  logic [8:0]  position_code;
  logic        step_read, step_hop;
  logic [6:0]  step_base, hop_coarse;
  logic        null_large;
  logic [8:0]  null_code;
  logic [15:0] step_up_measured, step_down_measured;
  logic        step_fail;

  // The engine's conversions of the walks can outlast the relock, so the next group and
  // the end of the calibration also wait for them.
  logic step_ready;
  logic step_check;

  assign step_ready = !step_busy;
  assign step_begin = run && state == STATE_STEP && !measuring && settled && step_ready && index != HOP_GROUPS &&
                      coarse != 7'd0 && coarse != 7'd127;
  assign step_check = run && state == STATE_STEP && !measuring && settled && step_ready && index == HOP_GROUPS;

  baftune_step_calibration step_calibration (
    .ckr                (startup_clock),
    .rst_n              (rst_n),
    .ratio20            (ratio20),
    .clear              (acquired || (gain_ends && !surveying)),
    .active             (run && state == STATE_STEP),
    .measuring          (measuring),
    .begin_group        (step_begin),
    .timer              (timer),
    .index              (index),
    .coarse             (coarse),
    .hold_code          (hold_code),
    .integral_code      (integral_code),
    .tap_error          (tap_error),
    .code_per_tap       (code_per_tap[segment]),
    .segment            (segment),
    .gain_table         (gain_table),
    .taps_per_period    (taps_per_period),
    .step_up            (step_up),
    .check              (step_check),
    .grant              (engine_free && !reciprocal_busy),
    .engine_done        (engine_done),
    .engine_product     (engine_product),
    .engine_start       (step_start),
    .operand            (step_operand),
    .argument           (step_argument),
    .running            (step_running),
    .busy               (step_busy),
    .dither_code        (dither_code),
    .position_code      (position_code),
    .read               (step_read),
    .hop                (step_hop),
    .base               (step_base),
    .hop_coarse         (hop_coarse),
    .null_large         (null_large),
    .null_code          (null_code),
    .step_up_measured   (step_up_measured),
    .step_down_measured (step_down_measured),
    .step_fail          (step_fail)
  );

  // SURVEY OF A NEIGHBOURING BAND
  // The way back waits until the band-step window has been checked.
  logic        survey_hold;

  assign survey_hold = survey_leave && step_busy;

  baftune_survey survey (
    .ckr           (startup_clock),
    .rst_n         (rst_n),
    .run           (run),
    .active        (run && state == STATE_SURVEY && !survey_hold),
    .restart       (step_check),
    .main_done     (gain_ends && !surveying),
    .survey_done   (gain_ends && surveying),
    .survey_abort  (run && state == STATE_GAIN && measuring && gain_read && saturated && surveying),
    .coarse        (coarse),
    .integral_code (integral_code),
    .integral      (integral),
    .segment       (segment),
    .step_up       (step_up),
    .step_down     (step_down),
    .gain_table    (gain_table),
    .grant         (engine_free && !reciprocal_busy && !step_busy),
    .engine_done   (engine_done),
    .engine_product (engine_product),
    .engine_quotient (engine_quotient),
    .engine_start  (survey_start),
    .engine_divide (survey_divide),
    .operand       (survey_operand),
    .argument      (survey_argument),
    .running       (survey_running),
    .busy          (survey_busy),
    .leave         (survey_leave),
    .survey_up     (survey_up),
    .surveyed_up   (surveyed_up),
    .surveyed_down (surveyed_down),
    .moving        (survey_moving),
    .move_by       (survey_move),
    .table_enable  (table_enable),
    .table_segment (table_segment),
    .table_value   (table_value)
  );

  // TRACKER
  logic               handover, handover_up;
  logic signed [16:0] hop_move;

  baftune_tracker drift_tracker (
    .ckr              (ckr),
    .rst_n            (rst_n),
    .run              (run),
    .tracking         (state == STATE_TRACK),
    .acquiring        (state == STATE_ACQUIRE),
    .tracker          (tracker),
    .fault            (fault),
    .integral         (integral),
    .coarse           (coarse),
    .gain_table       (gain_table),
    .load_steps       ((state == STATE_STEP && steps_enable) || (run && state == STATE_IDLE && preset_start)),
    .step_up          (step_up),
    .step_down        (step_down),
    .yield_engine     (reciprocal_busy || step_busy || survey_busy),
    .engine_done      (engine_done),
    .engine_product   (engine_product),
    .engine_quotient  (engine_quotient),
    .engine_operand   (engine_operand),
    .engine_start     (tracker_start),
    .engine_divide    (tracker_divide),
    .engine_abort     (tracker_abort),
    .operand          (tracker_operand),
    .argument         (tracker_argument),
    .running          (tracker_running),
    .handover         (handover),
    .handover_up      (handover_up),
    .move_by          (hop_move)
  );

  // RECIPROCALS
  baftune_reciprocals reciprocals (
    .ckr               (reciprocal_clock),
    .rst_n             (rst_n),
    .taps_per_period   (taps_per_period),
    .fine_gain         (gain_table),
    .taps_written      (taps_written),
    .gain_written      (fine_gain_written),
    .grant             (engine_free),
    .engine_done       (engine_done),
    .engine_quotient   (engine_quotient),
    .engine_start      (reciprocal_start),
    .operand           (reciprocal_operand),
    .argument          (reciprocal_argument),
    .running           (reciprocal_running),
    .busy              (reciprocal_busy),
    .period_reciprocal (period_reciprocal),
    .code_per_tap      (code_per_tap)
  );

  // ENGINE
  // Only the owner of a job starts on its done edge, and the tracker leaves the engine
  // to a calibration that waits, so at most one start is raised on an edge.
  baftune_engine engine (
    .ckr      (ckr),
    .rst_n    (rst_n),
    .start    (reciprocal_start || step_start || survey_start || tracker_start),
    .divide   (reciprocal_start || (survey_start ? survey_divide : tracker_start && tracker_divide)),
    .abort    (tracker_abort),
    .operand  (reciprocal_start ? reciprocal_operand : step_start ? step_operand :
               survey_start ? survey_operand : tracker_operand),
    .argument (reciprocal_start ? reciprocal_argument : step_start ? step_argument :
               survey_start ? survey_argument : tracker_argument),
    .busy     (engine_busy),
    .done     (engine_done),
    .held     (engine_operand),
    .product  (engine_product),
    .quotient (engine_quotient)
  );

  assign move_by = (state == STATE_SURVEY) ? survey_move : hop_move;

  // A band that leaves the fine code at a rail through 16 cycles of acquisition
  // is left for the next one, with the fine code back at mid-scale.
  logic rail_hop;

  assign rail_hop = state == STATE_ACQUIRE && run && !preset_start && !settled && rail_run == 4'd15 &&
                    ((fine == 9'd0 && coarse != 7'd127) || (fine == 9'd511 && coarse != 7'd0));

  // RESULTS
  assign gains_result     = (state == STATE_PERIOD) ? gain_default : gain_measured;
  assign step_up_result   = step_up_measured;
  assign step_down_result = step_down_measured;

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
    steps_enable = 1'b0;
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
        // The default gain stands in only while the table holds no measurement, so a
        // restart acquires on the measured table and then measures it again.
        taps_enable  = period_take && intervals_done;
        gains_enable = taps_enable && !table_measured;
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
        end else if (settled && step_ready && index != HOP_GROUPS) begin
          open_loop = 1'b1;
          open_code = position_code;
        end else begin
          // The hops leave the phase up to a period off with the frequency unchanged, so the
          // integral is held while the proportional path pulls the phase back. The loop then
          // settles without the slow integral tail that the phase step would otherwise cause.
          update       = run;
          hold         = index != 4'd0 && timer < HOLD_CYCLES;
          steps_enable = step_check;
        end
      STATE_TRACK:
        if (run && handover) begin
          move = 1'b1;
        end else begin
          update = run;
        end
      STATE_SURVEY:
        if (survey_hold) update = run;
        else             move   = survey_moving;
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
      hold_code   <= MID_SCALE;
      attempts    <= '0;
      rail_run    <= '0;
      surveying   <= 1'b0;
      table_measured <= 1'b0;
      tdc_mode    <= 1'b0;
      counting    <= 1'b0;
      flags       <= '0;
    end else if (!run) begin
      rail_run  <= '0;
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
            table_measured <= 1'b0;
            attempts  <= '0;
            timer     <= '0;
            state     <= STATE_START;
          end

        // BIAS AND OSCILLATOR SETTLE
        STATE_START:
          if (timer == START_CYCLES - 9'd1) begin
            state    <= STATE_BAND;
            coarse   <= 7'd64;
            counting <= 1'b1;
            timer    <= '0;
            index    <= '0;
          end else begin
            timer <= timer + 9'd1;
          end

        // BAND SEARCH
        STATE_BAND: begin
          timer <= timer + 9'd1;
          if (timer == WINDOW_CLOSE)
            counting <= 1'b0;
          if (timer == WINDOW_READ) begin
            if (band_again) begin
              coarse   <= band_coarse;
              counting <= 1'b1;
              timer    <= '0;
              index    <= index + 4'd1;
            end else if (band_fail) begin
              flags[FLAG_BAND] <= 1'b1;
              state            <= STATE_PARK;
            end else if (band_above) begin
              coarse   <= band_coarse;
              counting <= 1'b1;
              timer    <= '0;
              index    <= BAND_LAST;
            end else begin
              coarse    <= band_coarse;
              state     <= STATE_PERIOD;
              hold_code <= detune_code;
              tdc_mode  <= 1'b1;
              timer     <= '0;
              tail      <= 1'b0;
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
            timer     <= '0;
            index     <= '0;
            measuring <= 1'b0;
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
              attempts  <= attempts + 2'd1;
              state     <= STATE_START;
              gain_done <= 1'b0;   // a restart calibrates again
              step_done <= 1'b0;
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
            if (gain_read && saturated && surveying) begin
              surveying <= 1'b0;
              measuring <= 1'b0;
              timer     <= '0;
              state     <= STATE_SURVEY;
            end else if (gain_read && saturated) begin
              flags[FLAG_GAIN] <= 1'b1;
              state            <= STATE_PARK;
              measuring        <= 1'b0;
              hold_code        <= MID_SCALE;
            end else if (timer == 2 * walk + 9'd2) begin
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
              surveying <= 1'b0;
              state     <= STATE_SURVEY;
            end else begin
              gain_done      <= 1'b1;
              table_measured <= 1'b1;
              state          <= STATE_STEP;
              index     <= '0;
            end
          end else if (timer == RELOCK_CYCLES) begin
            timer <= '0;
            if (attempts == ATTEMPTS - 2'd1) begin
              flags[FLAG_ACQUIRE] <= 1'b1;
              state               <= STATE_PARK;
              hold_code           <= MID_SCALE;
            end else begin
              attempts  <= attempts + 2'd1;
              state     <= STATE_START;
              gain_done <= 1'b0;   // a restart calibrates again
              step_done <= 1'b0;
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
        // cycles of the frequency error left by the relock.
        STATE_STEP:
          if (measuring) begin
            timer <= timer + 9'd1;
            if (step_hop) begin
              coarse <= hop_coarse;
            end else if (step_read) begin
              coarse <= step_base;
              if (timer == NULL_END && null_large)
                hold_code <= null_code;
              if (saturated) begin
                flags[FLAG_STEP] <= 1'b1;
                state            <= STATE_PARK;
                measuring        <= 1'b0;
                hold_code        <= MID_SCALE;
              end else if (timer == HOP_CYCLES) begin
                measuring <= 1'b0;
                timer     <= '0;
                index     <= index + 4'd1;
              end
            end
          end else if (settled && step_ready) begin
            timer <= '0;
            if (index != HOP_GROUPS) begin
              if (coarse == 7'd0 || coarse == 7'd127) begin
                flags[FLAG_STEP] <= 1'b1;
                state            <= STATE_PARK;
                hold_code        <= MID_SCALE;
              end else begin
                measuring <= 1'b1;
                hold_code <= dither_code;
              end
            end else begin
              step_done <= 1'b1;
              state     <= STATE_SURVEY;
            end
          end else if (timer == RELOCK_CYCLES) begin
            timer <= '0;
            if (attempts == ATTEMPTS - 2'd1) begin
              flags[FLAG_ACQUIRE] <= 1'b1;
              state               <= STATE_PARK;
              hold_code           <= MID_SCALE;
            end else begin
              attempts  <= attempts + 2'd1;
              state     <= STATE_START;
              gain_done <= 1'b0;   // a restart calibrates again
              step_done <= 1'b0;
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
          end

        // SURVEY
        STATE_SURVEY:
          if (survey_hold) begin
          end else if (survey_leave && step_fail) begin
            flags[FLAG_STEP] <= 1'b1;
            state            <= STATE_PARK;
            hold_code        <= MID_SCALE;
          end else if (survey_leave) begin
            if (surveyed_up)        coarse <= coarse - 7'd1;
            else if (surveyed_down) coarse <= coarse + 7'd1;
            attempts <= '0;
            state    <= STATE_TRACK;
          end else begin
            coarse    <= survey_up ? coarse + 7'd1 : coarse - 7'd1;
            surveying <= 1'b1;
            state     <= STATE_GAIN;
            index     <= 4'd0;
            timer     <= '0;
            measuring <= 1'b0;
          end

        STATE_PARK: ;

        default:
          state <= STATE_IDLE;
      endcase
    end

endmodule
