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
// The conversion walks the path one segment a cycle, all the time, from the integral
// towards the end of the range nearer to it, with one product for the segment's room
// and one for the codes where the step runs out, side by side; a hop takes the codes
// formed from the integral up to eight cycles earlier, which moves less than a code in
// that time. A hop waits for a conversion of the steps as they stand, the way it goes.
//
// A residual read 64 track-gear cycles after the hop, times the gain where the hop
// landed, corrects both directions by half (R13), which keeps their difference. One
// registered product serves the residual and, over the two cycles after the step
// calibration writes the step registers or a preset start, those registers times the
// gain of the integral's segment: a frequency.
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
  input  logic [15:0]        gain_table [4], // 2^-16 tap a code a cycle
  input  logic [14:0]        code_per_tap [4], // their reciprocals, 2^-8 code a tap
  input  logic               load_steps,     // the step registers are written on this edge, or a preset start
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
  logic [1:0]         preset_phase;    // cycles since the step registers were loaded, to 3
  logic signed [34:0] product;         // the shared product, 2^-20 tap a cycle
  logic [15:0]        gain [4];        // the gain table a cycle late, which loads its registers once only

  // The tracker takes the gains a cycle late and the segment of its own integral, so it
  // adds no load to the gain table or the fine code's segment, which lie on the step
  // check's long path, and the lock detector's fault only enables what it did before.
  logic [1:0] integral_segment;

  baftune_segment #(.WIDTH(9)) integral_segment_of (.code(integral[12:4]), .segment(integral_segment));

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      gain[0] <= 16'd5120;
      gain[1] <= 16'd5120;
      gain[2] <= 16'd5120;
      gain[3] <= 16'd5120;
    end else begin
      gain[0] <= gain_table[0];
      gain[1] <= gain_table[1];
      gain[2] <= gain_table[2];
      gain[3] <= gain_table[3];
    end

  // CONVERSION
  logic [1:0]  place;                  // on the path, from its start
  logic        walk_up;
  logic [12:0] walk_start;             // integral at the path's start, 1/16 code
  logic [31:0] walk_left;              // frequency left at this place
  logic [13:0] walk_distance;          // codes of the path before this place, 1/16 code
  logic        fresh;                  // delta is a conversion of the steps as they stand
  logic        delta_up;
  logic [15:0] delta;                  // 1/16 code

  logic        path_up;
  logic [12:0] path_start;
  logic [31:0] left;
  logic [13:0] distance;
  logic [1:0]  segment_now;
  logic [13:0] lower, upper, low, high, room;
  logic [29:0] room_frequency;
  logic        last;
  logic [46:0] left_codes;
  logic [23:0] codes_sum;

  assign path_up     = (place == 2'd0) ? !integral[12] : walk_up;
  assign path_start  = (place == 2'd0) ? integral : walk_start;
  assign left        = (place == 2'd0) ? (path_up ? frequency_up : frequency_down) : walk_left;
  assign distance    = (place == 2'd0) ? 14'd0 : walk_distance;
  assign segment_now = path_up ? place : 2'd3 - place;

  // Segment bounds in 1/16 code: 0, 160, 256, 352 and 512 codes
  always_comb
    case (segment_now)
      2'd0:    begin lower = 14'd0;    upper = 14'd2560; end
      2'd1:    begin lower = 14'd2560; upper = 14'd4096; end
      2'd2:    begin lower = 14'd4096; upper = 14'd5632; end
      default: begin lower = 14'd5632; upper = 14'd8192; end
    endcase

  assign low            = (path_up && 14'(path_start) > lower) ? 14'(path_start) : lower;
  assign high           = (!path_up && 14'(path_start) < upper) ? 14'(path_start) : upper;
  assign room           = (high > low) ? high - low : 14'd0;
  assign room_frequency = 30'(room) * 30'(gain[segment_now]);
  assign last           = place == 2'd3 || left <= 32'(room_frequency);

  // What is left, over the gain of the segment where it runs out, 2^-20 tap a cycle
  // times 2^-8 code a tap over 2^-4 code: a shift of 24.
  assign left_codes = 47'(left) * 47'(code_per_tap[segment_now]);
  assign codes_sum  = 24'(left_codes >> 24) + {10'd0, distance};

  // HANDOVER
  logic handover_down;

  assign handover_down = integral[12:4] >= HANDOVER_HIGH && coarse != 7'd0 && fresh && !delta_up;
  assign handover_up   = integral[12:4] <= HANDOVER_LOW && coarse != 7'd127 && fresh && delta_up;
  assign handover      = tracker && residual_wait == 7'd0 && !fault && (handover_down || handover_up);
  assign move_by       = handover_up ? signed'({1'b0, delta}) : -signed'({1'b0, delta});

  // STEPS
  logic signed [17:0] residual;
  logic signed [17:0] factor;
  logic signed [35:0] correction;
  logic signed [35:0] corrected_up, corrected_down;
  logic               residual_due;
  logic               steps_change;

  assign residual       = signed'({5'd0, integral}) - moved;
  assign factor         = (preset_phase == 2'd1) ? signed'({2'b00, step_up}) :
                          (preset_phase == 2'd2) ? signed'({2'b00, step_down}) : residual;
  assign correction     = hop_up ? 36'(product >>> 1) : -36'(product >>> 1);
  assign corrected_up   = signed'({4'd0, frequency_up}) + correction;
  assign corrected_down = signed'({4'd0, frequency_down}) + correction;
  assign residual_due   = tracking && !handover && residual_wait == 7'd1 && !fault;
  assign steps_change   = run && (preset_phase != 2'd0 || (tracking && residual_wait == 7'd1));

  function automatic logic [31:0] clamp_frequency(input logic signed [35:0] value);
    if (value < 0) return 32'd0;
    return (value > 36'sh0_FFFF_FFFF) ? 32'hFFFF_FFFF : value[31:0];
  endfunction

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      place         <= '0;
      walk_up       <= 1'b1;
      walk_start    <= '0;
      walk_left     <= '0;
      walk_distance <= '0;
      fresh         <= 1'b0;
      delta_up      <= 1'b1;
      delta         <= '0;
    end else if (steps_change) begin
      place <= '0;
      fresh <= 1'b0;
    end else if (last) begin
      place    <= '0;
      fresh    <= 1'b1;
      delta_up <= path_up;
      delta    <= (codes_sum > 24'd65535) ? 16'hFFFF : codes_sum[15:0];
    end else begin
      place         <= place + 2'd1;
      walk_up       <= path_up;
      walk_start    <= path_start;
      walk_left     <= left - 32'(room_frequency);
      walk_distance <= distance + room;
    end

  // The residual wait runs in the track gear only and holds through a
  // re-acquisition, so a handover that lost lock still corrects the steps.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      frequency_up   <= '0;
      frequency_down <= '0;
      hop_up         <= 1'b0;
      moved          <= '0;
      residual_wait  <= '0;
      preset_phase   <= '0;
      product        <= '0;
    end else begin
      product       <= 35'(factor) * signed'({19'd0, gain[integral_segment]});
      if (!run) begin
        residual_wait <= '0;
        preset_phase  <= '0;
      end else begin
        preset_phase <= load_steps ? 2'd1 : (preset_phase != 2'd0) ? preset_phase + 2'd1 : 2'd0;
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
        if (preset_phase == 2'd2) begin
          frequency_up <= product[31:0];
        end else if (preset_phase == 2'd3) begin
          frequency_down <= product[31:0];
        end else if (residual_due) begin
          frequency_up   <= clamp_frequency(corrected_up);
          frequency_down <= clamp_frequency(corrected_down);
        end
      end
    end

endmodule
