// Proportional-integral loop filter for the fine code, with gains that follow the local fine gain.
`timescale 1ns/1ps

module baftune_loop_filter (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [6:0]  tap_error,
  input  logic [14:0]        code_per_tap [4],  // 1 / fine gain of each segment, 2^-8 code per tap
  input  logic [12:0]        proportional,      // [7:0] mantissa, [12:8] shift
  input  logic [12:0]        integral_word,     // [7:0] mantissa, [12:8] shift
  input  logic               load,              // fine code and integral take load_code
  input  logic [8:0]         load_code,
  input  logic               open_loop,         // fine code takes open_code, integral kept
  input  logic [8:0]         open_code,
  input  logic               start,             // first update, integral taken from start_code
  input  logic [8:0]         start_code,        // the fine preset
  input  logic               update,
  input  logic               hold,              // integral held, proportional path only
  input  logic               move,              // integral moved by move_by, proportional term dropped
  input  logic signed [16:0] move_by,           // 1/16 code
  output logic [8:0]         fine,
  output logic [24:0]        integral,          // 2^-16 code
  output logic [1:0]         segment
);

  localparam logic signed [31:0] INTEGRAL_MAX = 32'sh01FF_FFFF;  // 512 codes less one unit
  localparam logic signed [31:0] HALF_CODE    = 32'sh0000_8000;
  localparam logic [23:0]        GAIN_MAX     = 24'hFF_FFFF;

  // GAIN PRODUCTS
  // Each gain is the segment's codes per tap times the normalised gain. The products
  // are registered a cycle ahead, so the sample path holds a single multiply-add, and
  // they follow a change of segment or gear one edge late.
  function automatic logic [23:0] scaled(input logic [14:0] per_tap, input logic [12:0] word);
    logic [22:0] product;
    logic [30:0] shifted;
    product = 23'(per_tap) * 23'(word[7:0]);
    shifted = {product, 8'd0} >> word[12:8];
    return (shifted > 31'(GAIN_MAX)) ? GAIN_MAX : shifted[23:0];
  endfunction

  logic [23:0] proportional_gain;  // 2^-16 code per tap
  logic [23:0] integral_product;   // 2^-16 code per tap

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      proportional_gain <= '0;
      integral_product  <= '0;
    end else begin
      proportional_gain <= scaled(code_per_tap[segment], proportional);
      integral_product  <= scaled(code_per_tap[segment], integral_word);
    end

  // SAMPLE PATH
  // The sequencer's controls come late in the cycle, after the lock detector has judged
  // the same sample, so each outcome is summed and clamped in parallel and the controls
  // only select among them: a move of the integral, a held integral with the
  // proportional path alone, and a whole update. Each sum fits 32 bits, since a product
  // reaches 2^30 at 32 taps and the integral 2^25.
  function automatic logic [24:0] integral_clamp(input logic signed [31:0] sum);
    if (sum < 0)            return 25'd0;
    if (sum > INTEGRAL_MAX) return INTEGRAL_MAX[24:0];
    return sum[24:0];
  endfunction

  // The fine sum takes the unclamped integral, so a clamped integral and the
  // proportional term, which then has the same sign, land on the same rail.
  function automatic logic [8:0] fine_clamp(input logic signed [31:0] sum);
    if (sum < 0)              return 9'd0;
    if (sum[31:25] != 7'd0)   return 9'd511;
    return sum[24:16];
  endfunction

  logic signed [31:0] base;
  logic signed [31:0] proportional_term;
  logic signed [31:0] integral_term;
  logic signed [31:0] moved_sum;
  logic signed [31:0] integral_sum;
  logic signed [31:0] held_fine_sum;
  logic signed [31:0] fine_sum;
  logic [8:0]         moved_fine, held_fine, updated_fine;
  logic [24:0]        moved_integral, updated_integral;

  // The sequencer sets start only with the fine preset as its load code, and that
  // register comes early, while the load code waits on the lock detector.
  assign base              = signed'({7'd0, start ? {start_code, 16'd0} : integral});
  assign proportional_term = 32'(tap_error) * signed'({8'd0, proportional_gain});
  assign integral_term     = 32'(tap_error) * signed'({8'd0, integral_product});
  assign moved_sum         = base + (32'(move_by) <<< 12);
  assign integral_sum      = base + integral_term;
  assign held_fine_sum     = base + proportional_term + HALF_CODE;
  assign fine_sum          = integral_sum + proportional_term + HALF_CODE;

  assign moved_fine       = fine_clamp(moved_sum + HALF_CODE);
  assign held_fine        = fine_clamp(held_fine_sum);
  assign updated_fine     = fine_clamp(fine_sum);
  assign moved_integral   = integral_clamp(moved_sum);
  assign updated_integral = integral_clamp(integral_sum);

  logic [8:0]  fine_next;
  logic [24:0] integral_next;
  logic [1:0]  segment_next;

  // A held integral keeps its base, which is within the integral's range.
  assign fine_next     = move ? moved_fine : hold ? held_fine : updated_fine;
  assign integral_next = move ? moved_integral : hold ? base[24:0] : updated_integral;
  // SEGMENTS OF THE CODES
  logic [1:0] load_segment, open_segment, moved_segment, held_segment, updated_segment;

  baftune_segment #(.WIDTH(9)) load_segment_of    (.code(load_code),    .segment(load_segment));
  baftune_segment #(.WIDTH(9)) open_segment_of    (.code(open_code),    .segment(open_segment));
  baftune_segment #(.WIDTH(9)) moved_segment_of   (.code(moved_fine),   .segment(moved_segment));
  baftune_segment #(.WIDTH(9)) held_segment_of    (.code(held_fine),    .segment(held_segment));
  baftune_segment #(.WIDTH(9)) updated_segment_of (.code(updated_fine), .segment(updated_segment));

  assign segment_next  = move ? moved_segment : hold ? held_segment : updated_segment;

  // CODE REGISTERS
  // The segment is registered beside the fine code and always equals its segment, so
  // that the gains and tables that it selects do not wait on a compare of the code.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      fine     <= 9'd256;
      integral <= {9'd256, 16'd0};
      segment  <= 2'd2;                 // of mid-scale
    end else if (load) begin
      fine     <= load_code;
      integral <= {load_code, 16'd0};
      segment  <= load_segment;
    end else if (open_loop) begin
      fine     <= open_code;
      segment  <= open_segment;
    end else if (update || move) begin
      fine     <= fine_next;
      integral <= integral_next;
      segment  <= segment_next;
    end

endmodule
