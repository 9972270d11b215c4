// First whole high and low intervals of ckv in a period-mode snapshot.
`timescale 1ns/1ps

module baftune_period_analyser (
  input  logic [63:0] q,
  output logic        high_valid,
  output logic [6:0]  high_length,  // taps
  output logic        low_valid,
  output logic [6:0]  low_length    // taps
);

  // Runs shorter than this are taken as bubbles rather than half periods
  localparam logic [6:0] LENGTH_MIN = 7'd4;

  // EDGES IN THE LINE
  logic [63:0] rise;
  logic [63:0] fall;

  assign rise = q & ~{q[62:0], 1'b1};
  assign fall = ~q & {q[62:0], 1'b0};

  // FIRST WHOLE INTERVALS
  logic       rise_found, fall_found, high_end_found, low_end_found;
  logic [6:0] first_rise, first_fall, high_end, low_end;

  always_comb begin
    rise_found = 1'b0;
    fall_found = 1'b0;
    high_end_found = 1'b0;
    low_end_found = 1'b0;
    first_rise = '0;
    first_fall = '0;
    high_end = '0;
    low_end = '0;
    for (int i = 1; i < 64; i++) begin
      if (rise_found && !high_end_found && fall[i]) begin
        high_end_found = 1'b1;
        high_end = 7'(i);
      end
      if (fall_found && !low_end_found && rise[i]) begin
        low_end_found = 1'b1;
        low_end = 7'(i);
      end
      if (!rise_found && rise[i]) begin
        rise_found = 1'b1;
        first_rise = 7'(i);
      end
      if (!fall_found && fall[i]) begin
        fall_found = 1'b1;
        first_fall = 7'(i);
      end
    end
  end

  assign high_length = high_end - first_rise;
  assign low_length  = low_end - first_fall;
  assign high_valid  = high_end_found && high_length >= LENGTH_MIN;
  assign low_valid   = low_end_found && low_length >= LENGTH_MIN;

endmodule
