// Clock gate: the kit's integrated gate in the flow, a latch and an AND elsewhere.
`timescale 1ns/1ps

// The registers behind a gate keep their own enables, so a gate that stays open
// changes nothing but power.
module baftune_clock_gate (
  input  logic clock,
  input  logic enable,   // taken while the clock is low
  output logic gated
);

`ifdef BAFTUNE_KIT_GATE
  OPENROAD_CLKGATE gate (.CK(clock), .E(enable), .GCK(gated));
`else
  logic enable_latched;

  always_latch
    if (!clock) enable_latched = enable;

  assign gated = clock && enable_latched;
`endif

endmodule
