// Register block in the ckr domain.
`timescale 1ns/1ps

module baftune_registers (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               write_enable,
  input  logic [4:0]         address,
  input  logic [15:0]        write_data,
  output logic [15:0]        read_data,

  // CONTROL
  output logic               run,
  output logic               ratio20,
  output logic               hold,
  output logic               tdc_mode,
  output logic [6:0]         coarse_preset,
  output logic [8:0]         fine_preset,
  output logic [11:0]        taps_per_period,  // 1/16 tap
  output logic [3:0]         kp_shift,
  output logic [3:0]         ki_shift,
  output logic [7:0]         lock_threshold,   // 1/256 period
  output logic [7:0]         loss_threshold,   // 1/256 period

  // STATUS
  input  logic               lock,
  input  logic               saturated,
  input  logic               at_rail,
  input  logic [3:0]         state,
  input  logic [6:0]         coarse,
  input  logic [8:0]         fine,
  input  logic signed [15:0] phase_error,      // 1/256 period
  input  logic [15:0]        integral,         // 1/128 LSB
  input  logic [6:0]         tdc_count
);

  // ADDRESS MAP
  localparam logic [4:0] ADDR_CTRL            = 5'd0;
  localparam logic [4:0] ADDR_COARSE_PRESET   = 5'd1;
  localparam logic [4:0] ADDR_FINE_PRESET     = 5'd2;
  localparam logic [4:0] ADDR_TAPS_PER_PERIOD = 5'd3;
  localparam logic [4:0] ADDR_GAINS           = 5'd4;
  localparam logic [4:0] ADDR_LOCK_THRESHOLDS = 5'd5;
  localparam logic [4:0] ADDR_STATUS          = 5'd8;
  localparam logic [4:0] ADDR_COARSE          = 5'd9;
  localparam logic [4:0] ADDR_FINE            = 5'd10;
  localparam logic [4:0] ADDR_PHASE_ERROR     = 5'd11;
  localparam logic [4:0] ADDR_INTEGRAL        = 5'd12;
  localparam logic [4:0] ADDR_TDC_COUNT       = 5'd13;

  // WRITES
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      run             <= 1'b0;
      ratio20         <= 1'b1;
      hold            <= 1'b1;
      tdc_mode        <= 1'b0;
      coarse_preset   <= 7'd64;
      fine_preset     <= 9'd256;
      taps_per_period <= 12'd640;
      kp_shift        <= 4'd6;
      ki_shift        <= 4'd0;
      lock_threshold  <= 8'd10;
      loss_threshold  <= 8'd38;
    end else if (write_enable) begin
      case (address)
        ADDR_CTRL:            {tdc_mode, hold, ratio20, run} <= write_data[3:0];
        ADDR_COARSE_PRESET:   coarse_preset <= write_data[6:0];
        ADDR_FINE_PRESET:     fine_preset <= write_data[8:0];
        ADDR_TAPS_PER_PERIOD: taps_per_period <= write_data[11:0];
        ADDR_GAINS:           {ki_shift, kp_shift} <= write_data[7:0];
        ADDR_LOCK_THRESHOLDS: {loss_threshold, lock_threshold} <= write_data;
        default: ;
      endcase
    end

  // READS
  always_comb
    case (address)
      ADDR_CTRL:            read_data = {12'd0, tdc_mode, hold, ratio20, run};
      ADDR_COARSE_PRESET:   read_data = {9'd0, coarse_preset};
      ADDR_FINE_PRESET:     read_data = {7'd0, fine_preset};
      ADDR_TAPS_PER_PERIOD: read_data = {4'd0, taps_per_period};
      ADDR_GAINS:           read_data = {8'd0, ki_shift, kp_shift};
      ADDR_LOCK_THRESHOLDS: read_data = {loss_threshold, lock_threshold};
      ADDR_STATUS:          read_data = {8'd0, state, 1'b0, at_rail, saturated, lock};
      ADDR_COARSE:          read_data = {9'd0, coarse};
      ADDR_FINE:            read_data = {7'd0, fine};
      ADDR_PHASE_ERROR:     read_data = phase_error;
      ADDR_INTEGRAL:        read_data = integral;
      ADDR_TDC_COUNT:       read_data = {9'd0, tdc_count};
      default:              read_data = 16'd0;
    endcase

endmodule
