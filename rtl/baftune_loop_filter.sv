// Proportional-integral loop filter for the fine code.
`timescale 1ns/1ps

module baftune_loop_filter (
  input  logic              ckr,
  input  logic              rst_n,
  input  logic signed [6:0] tap_error,
  input  logic [12:0]       reciprocal,       // 2^20 / taps_per_period
  input  logic [3:0]        kp_shift,
  input  logic [3:0]        ki_shift,
  input  logic [8:0]        fine_preset,
  input  logic              preset,           // codes and integral follow the preset
  input  logic              start,            // first update, integral taken from the preset
  input  logic              update,
  output logic [8:0]        fine,
  output logic [15:0]       integral_status,  // 1/128 LSB
  output logic              at_rail
);

  localparam logic [3:0]         SHIFT_MAX    = 4'd10;
  localparam logic signed [31:0] INTEGRAL_MAX = 32'sh01FF_FFFF;  // 512 LSB less one unit
  localparam logic signed [31:0] HALF_LSB     = 32'sh0000_8000;

  // GAIN PRODUCTS
  // The reciprocal is multiplied by each gain a cycle ahead, so the sample
  // path holds a single multiply-add for each register. The products follow
  // a register write on the next edge.
  logic [3:0]  kp_limited;
  logic [3:0]  ki_limited;
  logic [22:0] integral_gain;  // 2^-16 LSB per tap
  logic [23:0] total_gain;     // integral and proportional

  assign kp_limited = (kp_shift > SHIFT_MAX) ? SHIFT_MAX : kp_shift;
  assign ki_limited = (ki_shift > SHIFT_MAX) ? SHIFT_MAX : ki_shift;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      integral_gain <= 23'd1638;
      total_gain    <= 24'd106470;  // 1638 * (1 + 64)
    end else begin
      integral_gain <= {10'd0, reciprocal} << ki_limited;
      total_gain    <= ({11'd0, reciprocal} << ki_limited) + ({11'd0, reciprocal} << kp_limited);
    end

  // SAMPLE PATH
  logic [24:0]        integral;  // 2^-16 LSB
  logic [24:0]        integral_base;
  logic signed [31:0] integral_sum;
  logic signed [31:0] fine_sum;
  logic [24:0]        integral_next;
  logic [8:0]         fine_next;

  assign integral_base = start ? {fine_preset, 16'd0} : integral;
  assign integral_sum  = signed'({7'd0, integral_base}) + 32'(tap_error) * signed'({9'd0, integral_gain});
  assign fine_sum      = signed'({7'd0, integral_base}) + 32'(tap_error) * signed'({8'd0, total_gain}) + HALF_LSB;

  // The fine sum takes the unclamped integral. Whenever the integral clamps,
  // the proportional term has the same sign, so the code lands on the same rail.
  assign integral_next = (integral_sum < 0)            ? 25'd0 :
                         (integral_sum > INTEGRAL_MAX) ? INTEGRAL_MAX[24:0] :
                                                         integral_sum[24:0];

  assign fine_next = (fine_sum < 0)             ? 9'd0 :
                     (fine_sum[31:25] != 7'd0)  ? 9'd511 :
                                                  fine_sum[24:16];

  // CODE REGISTERS
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      fine     <= 9'd256;
      integral <= {9'd256, 16'd0};
    end else if (preset) begin
      fine     <= fine_preset;
      integral <= {fine_preset, 16'd0};
    end else if (update) begin
      fine     <= fine_next;
      integral <= integral_next;
    end

  assign at_rail         = (fine == 9'd0) || (fine == 9'd511);
  assign integral_status = integral[24:9];

endmodule
