// Reciprocal of taps per period for the phase normaliser.
`timescale 1ns/1ps

module baftune_reciprocal (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [11:0] taps_per_period,  // 1/16 tap
  output logic [12:0] reciprocal        // 2^20 / taps_per_period
);

  localparam logic [11:0] DIVISOR_MIN    = 12'd256;   // 16 taps keeps the quotient in 13 bits
  localparam logic [11:0] DIVISOR_RESET  = 12'd640;
  localparam logic [12:0] QUOTIENT_RESET = 13'd1638;  // 2^20 / 640
  localparam logic [4:0]  DIVIDEND_MSB   = 5'd20;

  logic [11:0] divisor_target;
  logic [11:0] divisor;
  logic [11:0] remainder;
  logic [11:0] quotient;
  logic [4:0]  bit_index;
  logic        busy;

  assign divisor_target = (taps_per_period < DIVISOR_MIN) ? DIVISOR_MIN : taps_per_period;

  // RESTORING DIVISION STEP
  // The dividend is a power of two, so only its top bit is ever shifted in.
  logic [12:0] trial;
  logic [12:0] difference;
  logic        quotient_bit;

  assign trial        = {remainder, bit_index == DIVIDEND_MSB};
  assign difference   = trial - {1'b0, divisor};
  assign quotient_bit = !difference[12];

  // One quotient bit a cycle, 21 cycles after a new divisor
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      divisor    <= DIVISOR_RESET;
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
      remainder <= quotient_bit ? difference[11:0] : trial[11:0];
      quotient  <= {quotient[10:0], quotient_bit};
      bit_index <= bit_index - 5'd1;
      if (bit_index == 5'd0) begin
        busy       <= 1'b0;
        reciprocal <= {quotient, quotient_bit};
      end
    end

endmodule
