// Phase error in oscillator periods from the TDC tap error.
`timescale 1ns/1ps

module baftune_phase_normaliser (
  input  logic signed [6:0]  tap_error,
  input  logic [12:0]        reciprocal,   // 2^20 / taps_per_period
  output logic signed [18:0] phase_error   // 2^-16 period
);

  // taps * 16 * 2^16 / taps_per_period, at most 32 * 2^12
  assign phase_error = 19'(tap_error * signed'({1'b0, reciprocal}));

endmodule
