// Drift tracker: hands the lock over to the next coarse band near either end of the fine range.
`timescale 1ns/1ps

// The sequencer moves the coarse code on a handover and the loop filter moves the
// integral by move_by; this module decides the handover and how far the integral moves.
//
// Each direction's band step is held as a frequency, in taps a cycle (2^-20 tap: a
// 1/16 code times a gain register's 2^-16 tap a code), because the fine gain differs
// at the two ends of the range, where the hops start: a step held in codes, measured
// near mid-scale, takes too few codes on the way down from the top and too many on
// the way up from the bottom (R19). The frequency is turned into codes through the
// segment gains along the path from the hop's starting code: through the room left
// in each segment in turn, and the rest at the gain of the segment where it runs out.
//
// The conversion runs all the time as a pipeline of three registered stages on the
// integral, towards the end of the range nearer to it, so no path holds more than one
// product; a hop takes the codes formed from the integral three cycles earlier, which
// moves less than a code in that time. A hop waits until the pipeline has turned the
// way it goes.
//
// A residual read 64 track-gear cycles after the hop, times the gain where the hop
// landed, corrects both directions by half (R13), which keeps their difference.
module baftune_tracker (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               tracking,       // the sequencer is in the track gear
  input  logic               acquiring,      // the sequencer is in the acquire gear
  input  logic               tracker,        // the tracker is on
  input  logic               fault,
  input  logic [12:0]        integral,       // 1/16 code
  input  logic [6:0]         coarse,
  input  logic [1:0]         segment,        // of the fine code
  input  logic [15:0]        gain_table [4], // 2^-16 tap a code a cycle
  input  logic [14:0]        code_per_tap [4], // their reciprocals, 2^-8 code a tap
  input  logic               load_measured,  // the step calibration writes its steps on this edge
  input  logic [31:0]        up_measured,    // its steps as frequencies, 2^-20 tap a cycle
  input  logic [31:0]        down_measured,
  input  logic               load_preset,    // a preset start: the steps from the registers
  input  logic [15:0]        step_up,        // register, 1/16 code
  input  logic [15:0]        step_down,      // register, 1/16 code
  output logic               handover,       // the coarse code moves one band on this edge
  output logic               handover_up,    // up, else down
  output logic signed [16:0] move_by         // 1/16 code
);

  localparam logic [8:0] HANDOVER_HIGH   = 9'd461;  // 90 % of the fine range
  localparam logic [8:0] HANDOVER_LOW    = 9'd51;   // 10 %
  localparam logic [6:0] RESIDUAL_CYCLES = 7'd64;   // track-gear cycles from a handover to its residual


  logic [31:0]        frequency_up;    // band steps, 2^-20 tap a cycle
  logic [31:0]        frequency_down;
  logic               hop_up;
  logic signed [17:0] moved;           // integral after a handover, 1/16 code
  logic [6:0]         residual_wait;   // track-gear cycles left until a handover's residual is taken
  logic signed [34:0] residual_frequency;  // residual times the landing segment's gain, 2^-20 tap a cycle

  // STAGE 1: THE ROOM IN EACH SEGMENT ON THE PATH, AND ITS FREQUENCY
  logic        path_up;               // towards the top of the range, from the lower half
  logic [13:0] room [4];              // 1/16 code
  logic [29:0] room_frequency [4];    // 2^-20 tap a cycle

  for (genvar s = 0; s < 4; s++) begin : path_room
    // Segment bounds in 1/16 code: 0, 160, 256, 352 and 512 codes
    localparam logic [13:0] LOWER = (s == 0) ? 14'd0 : (s == 1) ? 14'd2560 : (s == 2) ? 14'd4096 : 14'd5632;
    localparam logic [13:0] UPPER = (s == 0) ? 14'd2560 : (s == 1) ? 14'd4096 : (s == 2) ? 14'd5632 : 14'd8192;

    logic [13:0] low, high;

    assign low  = !integral[12] ? ((14'(integral) > LOWER) ? 14'(integral) : LOWER) : LOWER;
    assign high = !integral[12] ? UPPER : ((14'(integral) < UPPER) ? 14'(integral) : UPPER);

    always_ff @(posedge ckr or negedge rst_n)
      if (!rst_n) begin
        room[s]           <= '0;
        room_frequency[s] <= '0;
      end else begin
        room[s]           <= (high > low) ? high - low : 14'd0;
        room_frequency[s] <= 30'((high > low) ? high - low : 14'd0) * 30'(gain_table[s]);
      end
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) path_up <= 1'b1;
    else        path_up <= !integral[12];

  // STAGE 2: THE SEGMENT WHERE THE STEP RUNS OUT, AND WHAT IS LEFT OF IT THERE
  // Along the path the segments come in the order 0 to 3 up and 3 to 0 down.
  logic [1:0]  order [4];
  logic [31:0] ahead [4];             // frequency of the path ahead of each place on it
  logic [13:0] distance [4];          // codes of the path before each place on it
  logic [31:0] wanted;
  logic [1:0]  place;

  for (genvar k = 0; k < 4; k++) begin : path_order
    assign order[k] = path_up ? 2'(k) : 2'(3 - k);
  end

  assign ahead[0]   = '0;
  assign distance[0] = '0;
  for (genvar k = 1; k < 4; k++) begin : path_sums
    assign ahead[k]   = ahead[k - 1] + 32'(room_frequency[order[k - 1]]);
    assign distance[k] = distance[k - 1] + room[order[k - 1]];
  end

  assign wanted = path_up ? frequency_up : frequency_down;
  assign place  = (wanted <= ahead[1]) ? 2'd0 : (wanted <= ahead[2]) ? 2'd1 : (wanted <= ahead[3]) ? 2'd2 : 2'd3;

  logic        convert_up;
  logic [31:0] convert_left;          // 2^-20 tap a cycle
  logic [1:0]  convert_segment;
  logic [13:0] convert_distance;      // 1/16 code

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      convert_up       <= 1'b1;
      convert_left     <= '0;
      convert_segment  <= '0;
      convert_distance <= '0;
    end else begin
      convert_up       <= path_up;
      convert_left     <= wanted - ahead[place];
      convert_segment  <= order[place];
      convert_distance <= distance[place];
    end

  // STAGE 3: THE CODES
  // What is left, over the gain of the segment where it runs out, 2^-20 tap a cycle
  // times 2^-8 code a tap over 2^-4 code: a shift of 24.
  logic [46:0] left_codes;
  logic [23:0] codes_sum;
  logic        delta_up;
  logic [15:0] delta;                 // 1/16 code

  assign left_codes = 47'(convert_left) * 47'(code_per_tap[convert_segment]);
  assign codes_sum  = 24'(left_codes >> 24) + {10'd0, convert_distance};

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      delta_up <= 1'b1;
      delta    <= '0;
    end else begin
      delta_up <= convert_up;
      delta    <= (codes_sum > 24'd65535) ? 16'hFFFF : codes_sum[15:0];
    end

  // HANDOVER
  logic handover_down;

  assign handover_down = integral[12:4] >= HANDOVER_HIGH && coarse != 7'd0 && !delta_up;
  assign handover_up   = integral[12:4] <= HANDOVER_LOW && coarse != 7'd127 && delta_up;
  assign handover      = tracker && residual_wait == 7'd0 && !fault && (handover_down || handover_up);
  assign move_by       = handover_up ? signed'({1'b0, delta}) : -signed'({1'b0, delta});

  // STEPS
  // The residual's frequency is registered every cycle and taken the cycle after.
  logic signed [17:0] residual;
  logic signed [35:0] correction;
  logic signed [35:0] corrected_up, corrected_down;
  logic [31:0]        preset_up, preset_down;

  assign residual       = signed'({5'd0, integral}) - moved;
  assign correction     = hop_up ? 36'(residual_frequency >>> 1) : -36'(residual_frequency >>> 1);
  assign corrected_up   = signed'({4'd0, frequency_up}) + correction;
  assign corrected_down = signed'({4'd0, frequency_down}) + correction;
  assign preset_up      = 32'(step_up) * 32'(gain_table[segment]);
  assign preset_down    = 32'(step_down) * 32'(gain_table[segment]);

  function automatic logic [31:0] clamp_frequency(input logic signed [35:0] value);
    if (value < 0) return 32'd0;
    return (value > 36'sh0_FFFF_FFFF) ? 32'hFFFF_FFFF : value[31:0];
  endfunction

  // The residual wait runs in the track gear only and holds through a
  // re-acquisition, so a handover that lost lock still corrects the steps.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      frequency_up       <= '0;
      frequency_down     <= '0;
      hop_up             <= 1'b0;
      moved              <= '0;
      residual_wait      <= '0;
      residual_frequency <= '0;
    end else begin
      residual_frequency <= 35'(residual) * signed'({19'd0, gain_table[segment]});
      if (!run) begin
        residual_wait <= '0;
      end else begin
        if (tracking && handover)
          residual_wait <= RESIDUAL_CYCLES;
        else if (tracking && !fault && residual_wait != 7'd0)
          residual_wait <= residual_wait - 7'd1;
        else if (!tracking && !acquiring)
          residual_wait <= '0;
        if (tracking && !fault && handover) begin
          hop_up <= handover_up;
          moved  <= signed'({5'd0, integral}) + 18'(move_by);
        end
        if (load_preset) begin
          frequency_up   <= preset_up;
          frequency_down <= preset_down;
        end else if (load_measured) begin
          frequency_up   <= up_measured;
          frequency_down <= down_measured;
        end else if (tracking && !handover && residual_wait == 7'd1 && !fault) begin
          frequency_up   <= clamp_frequency(corrected_up);
          frequency_down <= clamp_frequency(corrected_down);
        end
      end
    end

endmodule
