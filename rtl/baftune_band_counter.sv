// Band-search counter of ck4 edges, started and stopped from the ckr domain.
`timescale 1ns/1ps

module baftune_band_counter (
  input  logic       ck4,
  input  logic       rst_n,
  input  logic       counting,  // ckr domain, open for whole reference cycles
  output logic [9:0] count      // read in the ckr domain only while stopped
);

  // SYNCHRONISER
  // Start and stop pass the same two flops, so the count holds exactly the ck4
  // edges of the window, shifted by two ck4 edges. The ckr side reads it one
  // reference cycle after the stop, by which time it no longer changes.
  logic [2:0] stages;

  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n) stages <= '0;
    else        stages <= {stages[1:0], counting};

  // COUNTER
  always_ff @(posedge ck4 or negedge rst_n)
    if (!rst_n)                      count <= '0;
    else if (stages[1] && !stages[2]) count <= 10'd1;
    else if (stages[1])              count <= count + 10'd1;

endmodule
