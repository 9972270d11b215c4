// TDC thermometer decoder that counts only a rising edge of fdiv in the line.
`timescale 1ns/1ps

module baftune_tdc_decoder (
  input  logic [63:0]       q,
  input  logic              up,
  input  logic              dn,
  output logic [6:0]        count,      // ones in q, 32 at zero error
  output logic signed [6:0] tap_error,  // count - 32, or the line end
  output logic              saturated
);

  localparam logic [6:0] CENTRE = 7'd32;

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

  // EDGE CLASS
  // Only a rising edge of fdiv (first tap high, last tap low) is counted. A falling edge
  // or no edge saturates by the PFD sign. With both or neither PFD flag set, the last
  // tap decides: high means fdiv rose before the whole line, so it is early.
  logic rising;
  logic early;

  assign rising    = q[0] && !q[63];
  assign early     = (dn && !up) || (up == dn && q[63]);
  assign saturated = !rising;

  always_comb
    if (rising)     tap_error = signed'(count - CENTRE);
    else if (early) tap_error = 7'sd32;
    else            tap_error = -7'sd32;

endmodule
