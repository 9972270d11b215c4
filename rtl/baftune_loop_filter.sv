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
  input  logic               start,             // first update, integral taken from load_code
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

  // SEGMENT OF THE FINE CODE
  always_comb
    if (fine < 9'd160)      segment = 2'd0;
    else if (fine < 9'd256) segment = 2'd1;
    else if (fine < 9'd352) segment = 2'd2;
    else                    segment = 2'd3;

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
  logic [23:0]        integral_gain;
  logic [24:0]        integral_base;
  logic signed [31:0] integral_sum;
  logic signed [31:0] fine_sum;
  logic [24:0]        integral_next;
  logic [8:0]         fine_next;

  // A held integral takes no share of the sample, so only the proportional path acts
  assign integral_gain = hold ? 24'd0 : integral_product;

  assign integral_base = start ? {load_code, 16'd0} : integral;
  assign integral_sum  = move   ? signed'({7'd0, integral_base}) + (32'(move_by) <<< 12) :
                                  signed'({7'd0, integral_base}) + 32'(tap_error) * signed'({8'd0, integral_gain});
  assign fine_sum      = move   ? integral_sum + HALF_CODE :
                                  integral_sum + 32'(tap_error) * signed'({8'd0, proportional_gain}) + HALF_CODE;

  // The fine sum takes the unclamped integral, so a clamped integral and the
  // proportional term, which then has the same sign, land on the same rail.
  assign integral_next = (integral_sum < 0)            ? 25'd0 :
                         (integral_sum > INTEGRAL_MAX) ? INTEGRAL_MAX[24:0] :
                                                         integral_sum[24:0];

  assign fine_next = (fine_sum < 0)            ? 9'd0 :
                     (fine_sum[31:25] != 7'd0) ? 9'd511 :
                                                 fine_sum[24:16];

  // CODE REGISTERS
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      fine     <= 9'd256;
      integral <= {9'd256, 16'd0};
    end else if (load) begin
      fine     <= load_code;
      integral <= {load_code, 16'd0};
    end else if (open_loop) begin
      fine     <= open_code;
    end else if (update || move) begin
      fine     <= fine_next;
      integral <= integral_next;
    end

endmodule
