// TDC thermometer decoder with saturation beyond the line.
`timescale 1ns/1ps

module baftune_tdc_decoder (
  input  logic [63:0]       q,
  input  logic              up,
  input  logic              dn,
  output logic [6:0]        count,      // ones in q, 32 at zero error
  output logic signed [6:0] tap_error,  // count - 32, or the line end
  output logic              saturated
);

  // Taps either side of the centre where the count is trusted over the PFD
  localparam logic [6:0] CENTRE = 7'd32;
  localparam logic [6:0] WINDOW = 7'd8;

  // POPCOUNT TREE
  logic [1:0] sum2  [32];
  logic [2:0] sum4  [16];
  logic [3:0] sum8  [8];
  logic [4:0] sum16 [4];
  logic [5:0] sum32 [2];

  always_comb begin
    for (int i = 0; i < 32; i++) sum2[i]  = {1'b0, q[2*i]} + {1'b0, q[2*i+1]};
    for (int i = 0; i < 16; i++) sum4[i]  = {1'b0, sum2[2*i]} + {1'b0, sum2[2*i+1]};
    for (int i = 0; i < 8; i++)  sum8[i]  = {1'b0, sum4[2*i]} + {1'b0, sum4[2*i+1]};
    for (int i = 0; i < 4; i++)  sum16[i] = {1'b0, sum8[2*i]} + {1'b0, sum8[2*i+1]};
    for (int i = 0; i < 2; i++)  sum32[i] = {1'b0, sum16[2*i]} + {1'b0, sum16[2*i+1]};
    count = {1'b0, sum32[0]} + {1'b0, sum32[1]};
  end

  // BEYOND THE LINE
  // Outside the central window the PFD sign wins over the count. A count on
  // the wrong side means the edge has left the line (or its other edge has
  // entered it), so the error goes to the line end the PFD points at.
  logic early_beyond, late_beyond;

  assign early_beyond = dn && !up && (count == 7'd64 || count < CENTRE - WINDOW);
  assign late_beyond  = up && !dn && (count == 7'd0  || count > CENTRE + WINDOW);
  assign saturated    = early_beyond || late_beyond;

  always_comb
    if (early_beyond)     tap_error = 7'sd32;
    else if (late_beyond) tap_error = -7'sd32;
    else                  tap_error = signed'(count - CENTRE);

endmodule
