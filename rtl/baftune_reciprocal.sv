// Serial reciprocal of a register value, a power of two over the divisor.
`timescale 1ns/1ps

module baftune_reciprocal #(
  parameter int DIVISOR_BITS  = 12,
  parameter int QUOTIENT_BITS = 13,
  parameter int DIVIDEND_LOG2 = 20,
  parameter int DIVISOR_MIN   = 256,  // keeps the quotient within QUOTIENT_BITS
  parameter int DIVISOR_RESET = 640
) (
  input  logic                     ckr,
  input  logic                     rst_n,
  input  logic [DIVISOR_BITS-1:0]  value,
  output logic [QUOTIENT_BITS-1:0] reciprocal  // 2^DIVIDEND_LOG2 / max(value, DIVISOR_MIN)
);

  localparam logic [DIVISOR_BITS-1:0]  MIN            = DIVISOR_BITS'(DIVISOR_MIN);
  localparam logic [DIVISOR_BITS-1:0]  RESET          = DIVISOR_BITS'(DIVISOR_RESET);
  localparam logic [QUOTIENT_BITS-1:0] QUOTIENT_RESET = QUOTIENT_BITS'((64'd1 << DIVIDEND_LOG2) / DIVISOR_RESET);
  localparam logic [4:0]               DIVIDEND_MSB   = 5'(DIVIDEND_LOG2);

  logic [DIVISOR_BITS-1:0]  divisor_target;
  logic [DIVISOR_BITS-1:0]  divisor;
  logic [DIVISOR_BITS-1:0]  remainder;
  logic [QUOTIENT_BITS-2:0] quotient;
  logic [4:0]               bit_index;
  logic                     busy;

  assign divisor_target = (value < MIN) ? MIN : value;

  // RESTORING DIVISION STEP
  // The dividend is a power of two, so only its top bit is ever shifted in.
  logic [DIVISOR_BITS:0] trial;
  logic [DIVISOR_BITS:0] difference;
  logic                  quotient_bit;

  assign trial        = {remainder, bit_index == DIVIDEND_MSB};
  assign difference   = trial - {1'b0, divisor};
  assign quotient_bit = !difference[DIVISOR_BITS];

  // One quotient bit a cycle, DIVIDEND_LOG2 + 2 cycles after a new divisor
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      divisor    <= RESET;
      remainder  <= '0;
      quotient   <= '0;
      bit_index  <= '0;
      busy       <= 1'b0;
      reciprocal <= QUOTIENT_RESET;
    end else if (!busy) begin
      if (divisor_target != divisor) begin
        divisor   <= divisor_target;
        remainder <= '0;
        bit_index <= DIVIDEND_MSB;
        busy      <= 1'b1;
      end
    end else begin
      remainder <= quotient_bit ? difference[DIVISOR_BITS-1:0] : trial[DIVISOR_BITS-1:0];
      quotient  <= {quotient[QUOTIENT_BITS-3:0], quotient_bit};
      bit_index <= bit_index - 5'd1;
      if (bit_index == 5'd0) begin
        busy       <= 1'b0;
        reciprocal <= {quotient, quotient_bit};
      end
    end

endmodule
