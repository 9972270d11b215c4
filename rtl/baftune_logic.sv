// Baftune loop logic, clocked by the retimed reference ckr.
`timescale 1ns/1ps

module baftune_logic (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        ck4,
  input  logic [63:0] tdc_q,
  input  logic        tdc_up,
  input  logic        tdc_dn,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [6:0]  coarse,
  output logic [8:0]  fine,
  output logic        tdc_mode,
  output logic        sel5,
  output logic        lock
);

  // RESET
  logic rst_n_sync;

  baftune_reset_sync reset_sync (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_sync)
  );

  // TDC SAMPLE
  logic [63:0] q_sample;
  logic        up_sample;
  logic        dn_sample;

  always_ff @(posedge ckr or negedge rst_n_sync)
    if (!rst_n_sync) begin
      q_sample  <= {32'd0, 32'hFFFF_FFFF};  // zero error
      up_sample <= 1'b0;
      dn_sample <= 1'b0;
    end else begin
      q_sample  <= tdc_q;
      up_sample <= tdc_up;
      dn_sample <= tdc_dn;
    end

  // REGISTERS
  logic        run;
  logic        ratio20;
  logic        preset_start;
  logic        tracker;
  logic        track_start;
  logic [6:0]  coarse_preset;
  logic [8:0]  fine_preset;
  logic [11:0] taps_per_period;
  logic [15:0] fine_gain [4];
  logic [15:0] step_up;
  logic [15:0] step_down;
  logic [12:0] track_proportional;
  logic [12:0] track_integral;
  logic [12:0] acquire_proportional;
  logic [12:0] acquire_integral;
  logic [7:0]  lock_threshold;
  logic [7:0]  loss_threshold;

  logic [3:0]         state;
  logic               track;
  logic [5:0]         flags;
  logic               saturated_status;
  logic signed [15:0] phase_error_status;
  logic [6:0]         count_status;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [24:0]        integral;  // 2^-16 code, the low bits only feed the filter
  /* verilator lint_on UNUSEDSIGNAL */
  logic               at_rail;
  logic [9:0]         band_count;

  logic               taps_enable;
  logic [11:0]        taps_result;
  logic               gains_enable;
  logic               segment_enable;
  logic               table_enable;
  logic [1:0]         table_segment;
  logic [15:0]        table_value;
  logic [1:0]         segment;          // of the fine code
  logic [15:0]        gains_result;
  logic               steps_enable;
  logic               taps_written;
  logic [3:0]         gain_written;
  logic [12:0]        period_reciprocal;  // 2^20 / taps_per_period
  logic [14:0]        code_per_tap [4];   // 1 / fine gain of each segment, 2^-8 code per tap
  logic [15:0]        step_up_result;
  logic [15:0]        step_down_result;

  // The register file holds still between writes.
  logic register_clock;

  baftune_clock_gate register_gate (
    .clock  (ckr),
    .enable (reg_we || taps_enable || gains_enable || segment_enable || table_enable || steps_enable),
    .gated  (register_clock)
  );

  baftune_registers registers (
    .ckr                  (register_clock),
    .rst_n                (rst_n_sync),
    .write_enable         (reg_we),
    .address              (reg_addr),
    .write_data           (reg_wdata),
    .read_data            (reg_rdata),
    .taps_enable          (taps_enable),
    .taps_result          (taps_result),
    .gains_enable         (gains_enable),
    .segment_enable       (segment_enable),
    .segment_index        (segment),
    .table_enable         (table_enable),
    .table_segment        (table_segment),
    .table_value          (table_value),
    .gains_result         (gains_result),
    .steps_enable         (steps_enable),
    .step_up_result       (step_up_result),
    .step_down_result     (step_down_result),
    .taps_written         (taps_written),
    .gain_written         (gain_written),
    .run                  (run),
    .ratio20              (ratio20),
    .preset_start         (preset_start),
    .tracker              (tracker),
    .track_start          (track_start),
    .coarse_preset        (coarse_preset),
    .fine_preset          (fine_preset),
    .taps_per_period      (taps_per_period),
    .fine_gain            (fine_gain),
    .step_up              (step_up),
    .step_down            (step_down),
    .track_proportional   (track_proportional),
    .track_integral       (track_integral),
    .acquire_proportional (acquire_proportional),
    .acquire_integral     (acquire_integral),
    .lock_threshold       (lock_threshold),
    .loss_threshold       (loss_threshold),
    .lock                 (lock),
    .saturated            (saturated_status),
    .at_rail              (at_rail),
    .track                (track),
    .state                (state),
    .flags                (flags),
    .coarse               (coarse),
    .fine                 (fine),
    .phase_error          (phase_error_status),
    .integral             (integral[24:9]),
    .tdc_count            (count_status),
    .band_count           (band_count)
  );

  assign sel5 = ratio20;

  // DECODE AND NORMALISE
  logic [6:0]         count;
  logic signed [6:0]  tap_error;
  logic               saturated;
  logic signed [18:0] phase_error;
  logic [18:0]        phase_magnitude;

  baftune_tdc_decoder decoder (
    .q         (q_sample),
    .up        (up_sample),
    .dn        (dn_sample),
    .count     (count),
    .tap_error (tap_error),
    .saturated (saturated)
  );

  // PERIOD-MODE INTERVALS
  logic       high_valid;
  logic [6:0] high_length;
  logic       low_valid;
  logic [6:0] low_length;

  baftune_period_analyser period_analyser (
    .q           (q_sample),
    .high_valid  (high_valid),
    .high_length (high_length),
    .low_valid   (low_valid),
    .low_length  (low_length)
  );

  // BAND-SEARCH COUNTER
  logic counting;

  baftune_band_counter band_counter (
    .ck4      (ck4),
    .rst_n    (rst_n_sync),
    .counting (counting),
    .count    (band_count)
  );

  // SEQUENCE
  logic               load;
  logic [8:0]         load_code;
  logic               open_loop;
  logic [8:0]         open_code;
  logic               start;
  logic               update;
  logic               hold;
  logic               move;
  logic signed [16:0] move_by;
  logic               settled;
  logic               steady;
  logic               fault;
  logic               rail_end;

  baftune_sequencer sequencer (
    .ckr              (ckr),
    .rst_n            (rst_n_sync),
    .run              (run),
    .ratio20          (ratio20),
    .preset_start     (preset_start),
    .track_start      (track_start),
    .tracker          (tracker),
    .coarse_preset    (coarse_preset),
    .fine_preset      (fine_preset),
    .step_up          (step_up),
    .step_down        (step_down),
    .settled          (settled),
    .steady           (steady),
    .fault            (fault),
    .rail_end         (rail_end),
    .tap_error        (tap_error),
    .saturated        (saturated),
    .high_valid       (high_valid),
    .high_length      (high_length),
    .low_valid        (low_valid),
    .low_length       (low_length),
    .band_count       (band_count),
    .fine             (fine),
    .taps_per_period  (taps_per_period),
    .integral         (integral[24:12]),
    .fine_gain_written (gain_written),
    .taps_written     (taps_written),
    .period_reciprocal (period_reciprocal),
    .code_per_tap     (code_per_tap),
    .segment          (segment),
    .gain_table       (fine_gain),
    .state            (state),
    .track            (track),
    .load             (load),
    .load_code        (load_code),
    .open_loop            (open_loop),
    .open_code       (open_code),
    .start            (start),
    .update           (update),
    .hold             (hold),
    .move             (move),
    .move_by          (move_by),
    .coarse           (coarse),
    .tdc_mode         (tdc_mode),
    .counting         (counting),
    .flags            (flags),
    .taps_enable      (taps_enable),
    .taps_result      (taps_result),
    .gains_enable     (gains_enable),
    .segment_enable   (segment_enable),
    .table_enable     (table_enable),
    .table_segment    (table_segment),
    .table_value      (table_value),
    .gains_result     (gains_result),
    .steps_enable     (steps_enable),
    .step_up_result   (step_up_result),
    .step_down_result (step_down_result)
  );

  // LOOP FILTER
  baftune_loop_filter loop_filter (
    .ckr           (ckr),
    .rst_n         (rst_n_sync),
    .tap_error     (tap_error),
    .code_per_tap  (code_per_tap),
    .proportional  (track ? track_proportional : acquire_proportional),
    .integral_word (track ? track_integral : acquire_integral),
    .load          (load),
    .load_code     (load_code),
    .open_loop         (open_loop),
    .open_code    (open_code),
    .start         (start),
    .start_code    (fine_preset),
    .update        (update),
    .hold          (hold),
    .move          (move),
    .move_by       (move_by),
    .fine          (fine),
    .integral      (integral),
    .segment       (segment)
  );

  // LOCK
  // A fine code at a rail with no band left counts as a saturated sample.
  assign at_rail  = (fine == 9'd0) || (fine == 9'd511);
  assign rail_end = (fine == 9'd0 && coarse == 7'd127) || (fine == 9'd511 && coarse == 7'd0);

  baftune_lock_detector lock_detector (
    .ckr            (ckr),
    .rst_n          (rst_n_sync),
    .enable         (update || move),
    .track          (track),
    .tap_error      (tap_error),
    .reciprocal     (period_reciprocal),
    .saturated      (saturated || rail_end),
    .lock_threshold (lock_threshold),
    .loss_threshold (loss_threshold),
    .magnitude      (phase_magnitude),
    .settled        (settled),
    .steady         (steady),
    .fault          (fault),
    .lock           (lock)
  );

  // STATUS OF THE LAST SAMPLE
  // The signed error in periods is the lock detector's magnitude with the tap error's sign.
  assign phase_error = tap_error[6] ? -signed'(phase_magnitude) : signed'(phase_magnitude);

  always_ff @(posedge ckr or negedge rst_n_sync)
    if (!rst_n_sync) begin
      saturated_status   <= 1'b0;
      phase_error_status <= '0;
      count_status       <= 7'd32;
    end else begin
      saturated_status   <= saturated && (update || move);
      phase_error_status <= 16'((phase_error + 19'sd128) >>> 8);
      count_status       <= count;
    end

endmodule
