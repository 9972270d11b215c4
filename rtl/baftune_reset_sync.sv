// Reset synchroniser for the ckr domain.
`timescale 1ns/1ps

module baftune_reset_sync (
  input  logic ckr,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic [1:0] stages;

  // Assert at once, release on the second ckr edge
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], 1'b1};

  assign rst_n_sync = stages[1];

endmodule
