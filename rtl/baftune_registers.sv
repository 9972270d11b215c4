// Register block in the ckr domain.
`timescale 1ns/1ps

module baftune_registers (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               write_enable,
  input  logic [4:0]         address,
  input  logic [15:0]        write_data,
  output logic [15:0]        read_data,

  // RESULTS OF THE CALIBRATIONS AND TRACKER
  input  logic               taps_enable,
  input  logic [11:0]        taps_result,
  input  logic               gains_enable,     // all four segments
  input  logic               segment_enable,   // one segment
  input  logic               table_enable,     // one segment of the survey's table
  input  logic [1:0]         table_segment,
  input  logic [15:0]        table_value,
  input  logic [1:0]         segment_index,
  input  logic [15:0]        gains_result,
  input  logic               steps_enable,
  input  logic [15:0]        step_up_result,
  input  logic [15:0]        step_down_result,
  output logic               taps_written,     // the register takes a new value on this edge
  output logic [3:0]         gain_written,

  // CONTROL
  output logic               run,
  output logic               ratio20,
  output logic               preset_start,
  output logic               tracker,
  output logic               track_start,
  output logic [6:0]         coarse_preset,
  output logic [8:0]         fine_preset,
  output logic [11:0]        taps_per_period,  // 1/16 tap
  output logic [15:0]        fine_gain [4],    // 2^-16 tap per code per cycle
  output logic [15:0]        step_up,          // 1/16 code
  output logic [15:0]        step_down,        // 1/16 code
  output logic [12:0]        track_proportional,
  output logic [12:0]        track_integral,
  output logic [12:0]        acquire_proportional,
  output logic [12:0]        acquire_integral,
  output logic [7:0]         lock_threshold,   // 1/256 period
  output logic [7:0]         loss_threshold,   // 1/256 period

  // STATUS
  input  logic               lock,
  input  logic               saturated,
  input  logic               at_rail,
  input  logic               track,
  input  logic [3:0]         state,
  input  logic [5:0]         flags,
  input  logic [6:0]         coarse,
  input  logic [8:0]         fine,
  input  logic signed [15:0] phase_error,      // 1/256 period
  input  logic [15:0]        integral,         // 1/128 code
  input  logic [6:0]         tdc_count,
  input  logic [9:0]         band_count
);

  // ADDRESS MAP
  localparam logic [4:0] ADDR_CTRL                 = 5'd0;
  localparam logic [4:0] ADDR_COARSE_PRESET        = 5'd1;
  localparam logic [4:0] ADDR_FINE_PRESET          = 5'd2;
  localparam logic [4:0] ADDR_TAPS_PER_PERIOD      = 5'd3;
  localparam logic [4:0] ADDR_FINE_GAIN0           = 5'd4;
  localparam logic [4:0] ADDR_FINE_GAIN1           = 5'd5;
  localparam logic [4:0] ADDR_FINE_GAIN2           = 5'd6;
  localparam logic [4:0] ADDR_FINE_GAIN3           = 5'd7;
  localparam logic [4:0] ADDR_STEP_UP              = 5'd8;
  localparam logic [4:0] ADDR_STEP_DOWN            = 5'd9;
  localparam logic [4:0] ADDR_TRACK_PROPORTIONAL   = 5'd10;
  localparam logic [4:0] ADDR_TRACK_INTEGRAL       = 5'd11;
  localparam logic [4:0] ADDR_ACQUIRE_PROPORTIONAL = 5'd12;
  localparam logic [4:0] ADDR_ACQUIRE_INTEGRAL     = 5'd13;
  localparam logic [4:0] ADDR_LOCK_THRESHOLDS      = 5'd14;
  localparam logic [4:0] ADDR_STATUS               = 5'd16;
  localparam logic [4:0] ADDR_FLAGS                = 5'd17;
  localparam logic [4:0] ADDR_COARSE               = 5'd18;
  localparam logic [4:0] ADDR_FINE                 = 5'd19;
  localparam logic [4:0] ADDR_PHASE_ERROR          = 5'd20;
  localparam logic [4:0] ADDR_INTEGRAL             = 5'd21;
  localparam logic [4:0] ADDR_TDC_COUNT            = 5'd22;
  localparam logic [4:0] ADDR_BAND_COUNT           = 5'd23;

  // Reset gains come from model/gains.py
  localparam logic [12:0] TRACK_PROPORTIONAL_RESET   = 13'h0A83;
  localparam logic [12:0] TRACK_INTEGRAL_RESET       = 13'h10AC;
  localparam logic [12:0] ACQUIRE_PROPORTIONAL_RESET = 13'h0AD4;
  localparam logic [12:0] ACQUIRE_INTEGRAL_RESET     = 13'h0FE1;
  localparam logic [15:0] FINE_GAIN_RESET            = 16'd5120;
  localparam logic [15:0] STEP_RESET                 = 16'd2720;  // 170 codes, the band-step window's default

  // HOST AND RESULT WRITES
  // A host write wins over a result written on the same edge.
  logic host_taps, host_step_up, host_step_down;
  logic [3:0] host_gain;

  assign host_taps      = write_enable && address == ADDR_TAPS_PER_PERIOD;
  assign host_step_up   = write_enable && address == ADDR_STEP_UP;
  assign host_step_down = write_enable && address == ADDR_STEP_DOWN;
  for (genvar s = 0; s < 4; s++) begin : host_gain_decode
    assign host_gain[s] = write_enable && address == ADDR_FINE_GAIN0 + 5'(s);
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      run                  <= 1'b0;
      ratio20              <= 1'b1;
      preset_start         <= 1'b0;
      tracker              <= 1'b1;
      track_start          <= 1'b0;
      coarse_preset        <= 7'd64;
      fine_preset          <= 9'd256;
      track_proportional   <= TRACK_PROPORTIONAL_RESET;
      track_integral       <= TRACK_INTEGRAL_RESET;
      acquire_proportional <= ACQUIRE_PROPORTIONAL_RESET;
      acquire_integral     <= ACQUIRE_INTEGRAL_RESET;
      lock_threshold       <= 8'd10;
      loss_threshold       <= 8'd38;
    end else if (write_enable) begin
      case (address)
        ADDR_CTRL:                 {track_start, tracker, preset_start, ratio20, run} <= write_data[4:0];
        ADDR_COARSE_PRESET:        coarse_preset <= write_data[6:0];
        ADDR_FINE_PRESET:          fine_preset <= write_data[8:0];
        ADDR_TRACK_PROPORTIONAL:   track_proportional <= write_data[12:0];
        ADDR_TRACK_INTEGRAL:       track_integral <= write_data[12:0];
        ADDR_ACQUIRE_PROPORTIONAL: acquire_proportional <= write_data[12:0];
        ADDR_ACQUIRE_INTEGRAL:     acquire_integral <= write_data[12:0];
        ADDR_LOCK_THRESHOLDS:      {loss_threshold, lock_threshold} <= write_data;
        default: ;
      endcase
    end

  // MEASURED VALUES
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      taps_per_period <= 12'd640;
      step_up         <= STEP_RESET;
      step_down       <= STEP_RESET;
    end else begin
      if (host_taps)           taps_per_period <= write_data[11:0];
      else if (taps_enable)    taps_per_period <= taps_result;
      if (host_step_up)        step_up <= write_data;
      else if (steps_enable)   step_up <= step_up_result;
      if (host_step_down)      step_down <= write_data;
      else if (steps_enable)   step_down <= step_down_result;
    end

  assign taps_written = host_taps || taps_enable;

  for (genvar s = 0; s < 4; s++) begin : gain_register
    assign gain_written[s] = host_gain[s] || (table_enable && table_segment == 2'(s)) || gains_enable ||
                             (segment_enable && segment_index == 2'(s));

    always_ff @(posedge ckr or negedge rst_n)
      if (!rst_n)              fine_gain[s] <= FINE_GAIN_RESET;
      else if (host_gain[s])   fine_gain[s] <= write_data;
      else if (table_enable && table_segment == 2'(s))
                               fine_gain[s] <= table_value;
      else if (gains_enable || (segment_enable && segment_index == 2'(s)))
                               fine_gain[s] <= gains_result;
  end

  // READS
  always_comb
    case (address)
      ADDR_CTRL:                 read_data = {11'd0, track_start, tracker, preset_start, ratio20, run};
      ADDR_COARSE_PRESET:        read_data = {9'd0, coarse_preset};
      ADDR_FINE_PRESET:          read_data = {7'd0, fine_preset};
      ADDR_TAPS_PER_PERIOD:      read_data = {4'd0, taps_per_period};
      ADDR_FINE_GAIN0:           read_data = fine_gain[0];
      ADDR_FINE_GAIN1:           read_data = fine_gain[1];
      ADDR_FINE_GAIN2:           read_data = fine_gain[2];
      ADDR_FINE_GAIN3:           read_data = fine_gain[3];
      ADDR_STEP_UP:              read_data = step_up;
      ADDR_STEP_DOWN:            read_data = step_down;
      ADDR_TRACK_PROPORTIONAL:   read_data = {3'd0, track_proportional};
      ADDR_TRACK_INTEGRAL:       read_data = {3'd0, track_integral};
      ADDR_ACQUIRE_PROPORTIONAL: read_data = {3'd0, acquire_proportional};
      ADDR_ACQUIRE_INTEGRAL:     read_data = {3'd0, acquire_integral};
      ADDR_LOCK_THRESHOLDS:      read_data = {loss_threshold, lock_threshold};
      ADDR_STATUS:               read_data = {8'd0, state, track, at_rail, saturated, lock};
      ADDR_FLAGS:                read_data = {10'd0, flags};
      ADDR_COARSE:               read_data = {9'd0, coarse};
      ADDR_FINE:                 read_data = {7'd0, fine};
      ADDR_PHASE_ERROR:          read_data = phase_error;
      ADDR_INTEGRAL:             read_data = integral;
      ADDR_TDC_COUNT:            read_data = {9'd0, tdc_count};
      ADDR_BAND_COUNT:           read_data = {6'd0, band_count};
      default:                   read_data = 16'd0;
    endcase

endmodule
