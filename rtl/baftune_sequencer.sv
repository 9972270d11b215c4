// Loop sequencer and coarse code register.
`timescale 1ns/1ps

module baftune_sequencer (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       run,
  input  logic       hold,
  input  logic       tdc_mode,
  input  logic [6:0] coarse_preset,
  output logic [3:0] state,
  output logic       preset,   // codes follow the presets
  output logic       start,    // first filter update of a run
  output logic       update,   // filter updates the fine code
  output logic [6:0] coarse
);

  // STATE CODES
  localparam logic [3:0] STATE_HOLD  = 4'd0;
  localparam logic [3:0] STATE_IDLE  = 4'd1;
  localparam logic [3:0] STATE_TRACK = 4'd7;

  // CONTROL DECODE
  // Control bits act on the edge after they are written, so the first update
  // uses the sample taken on the write edge. Period-mode samples carry no phase
  // error, so the filter stops while tdc_mode is set.
  assign preset = hold;
  assign update = run && !hold && !tdc_mode;
  assign start  = update && state != STATE_TRACK;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)      state <= STATE_HOLD;
    else if (hold)   state <= STATE_HOLD;
    else if (update) state <= STATE_TRACK;
    else             state <= STATE_IDLE;

  // COARSE CODE
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)                coarse <= 7'd64;
    else if (preset || start)  coarse <= coarse_preset;

endmodule
