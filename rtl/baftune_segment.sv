// Segment of a fine code: the one definition of the four gain segments, for a code of any width.
`timescale 1ns/1ps

// A module rather than a package function, so that no source depends on the order
// in which the tools read rtl/*.sv. The bounds are those of the 9-bit fine code;
// a wider code (the survey's sum of a code and a band step) lies in segment 3 above it.
module baftune_segment #(
  parameter int WIDTH = 9
) (
  input  logic [WIDTH-1:0] code,
  output logic [1:0]       segment
);

  localparam logic [WIDTH-1:0] BOUND_1 = WIDTH'(160);
  localparam logic [WIDTH-1:0] BOUND_2 = WIDTH'(256);
  localparam logic [WIDTH-1:0] BOUND_3 = WIDTH'(352);

  assign segment = (code < BOUND_1) ? 2'd0 : (code < BOUND_2) ? 2'd1 : (code < BOUND_3) ? 2'd2 : 2'd3;

endmodule
