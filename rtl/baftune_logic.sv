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

  // ck4 stays unused until the band-search counter is added, so its lint warning is waived
  /* verilator lint_off UNUSEDSIGNAL */
  logic ck4_unused;
  assign ck4_unused = ck4;
  /* verilator lint_on UNUSEDSIGNAL */

  // REGISTERS
  logic        run;
  logic        ratio20;
  logic        hold;
  logic [6:0]  coarse_preset;
  logic [8:0]  fine_preset;
  logic [11:0] taps_per_period;
  logic [3:0]  kp_shift;
  logic [3:0]  ki_shift;
  logic [7:0]  lock_threshold;
  logic [7:0]  loss_threshold;

  logic [3:0]         state;
  logic               saturated_status;
  logic signed [15:0] phase_error_status;
  logic [6:0]         count_status;
  logic [15:0]        integral;
  logic               at_rail;

  baftune_registers registers (
    .ckr             (ckr),
    .rst_n           (rst_n_sync),
    .write_enable    (reg_we),
    .address         (reg_addr),
    .write_data      (reg_wdata),
    .read_data       (reg_rdata),
    .run             (run),
    .ratio20         (ratio20),
    .hold            (hold),
    .tdc_mode        (tdc_mode),
    .coarse_preset   (coarse_preset),
    .fine_preset     (fine_preset),
    .taps_per_period (taps_per_period),
    .kp_shift        (kp_shift),
    .ki_shift        (ki_shift),
    .lock_threshold  (lock_threshold),
    .loss_threshold  (loss_threshold),
    .lock            (lock),
    .saturated       (saturated_status),
    .at_rail         (at_rail),
    .state           (state),
    .coarse          (coarse),
    .fine            (fine),
    .phase_error     (phase_error_status),
    .integral        (integral),
    .tdc_count       (count_status)
  );

  assign sel5 = ratio20;

  // DECODE AND NORMALISE
  logic [6:0]         count;
  logic signed [6:0]  tap_error;
  logic               saturated;
  logic [12:0]        reciprocal;
  logic signed [18:0] phase_error;

  baftune_tdc_decoder decoder (
    .q         (q_sample),
    .up        (up_sample),
    .dn        (dn_sample),
    .count     (count),
    .tap_error (tap_error),
    .saturated (saturated)
  );

  baftune_reciprocal period_reciprocal (
    .ckr             (ckr),
    .rst_n           (rst_n_sync),
    .taps_per_period (taps_per_period),
    .reciprocal      (reciprocal)
  );

  baftune_phase_normaliser normaliser (
    .tap_error   (tap_error),
    .reciprocal  (reciprocal),
    .phase_error (phase_error)
  );

  // SEQUENCE
  logic preset;
  logic start;
  logic update;

  baftune_sequencer sequencer (
    .ckr           (ckr),
    .rst_n         (rst_n_sync),
    .run           (run),
    .hold          (hold),
    .tdc_mode      (tdc_mode),
    .coarse_preset (coarse_preset),
    .state         (state),
    .preset        (preset),
    .start         (start),
    .update        (update),
    .coarse        (coarse)
  );

  // LOOP FILTER
  baftune_loop_filter loop_filter (
    .ckr             (ckr),
    .rst_n           (rst_n_sync),
    .tap_error       (tap_error),
    .reciprocal      (reciprocal),
    .kp_shift        (kp_shift),
    .ki_shift        (ki_shift),
    .fine_preset     (fine_preset),
    .preset          (preset),
    .start           (start),
    .update          (update),
    .fine            (fine),
    .integral_status (integral),
    .at_rail         (at_rail)
  );

  // LOCK
  baftune_lock_detector lock_detector (
    .ckr            (ckr),
    .rst_n          (rst_n_sync),
    .enable         (update),
    .phase_error    (phase_error),
    .saturated      (saturated),
    .lock_threshold (lock_threshold),
    .loss_threshold (loss_threshold),
    .lock           (lock)
  );

  // STATUS OF THE LAST SAMPLE
  always_ff @(posedge ckr or negedge rst_n_sync)
    if (!rst_n_sync) begin
      saturated_status   <= 1'b0;
      phase_error_status <= '0;
      count_status       <= 7'd32;
    end else begin
      saturated_status   <= saturated && update;
      phase_error_status <= 16'((phase_error + 19'sd128) >>> 8);
      count_status       <= count;
    end

endmodule
