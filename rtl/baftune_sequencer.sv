// Loop sequencer with its gears and the coarse code register.
`timescale 1ns/1ps

module baftune_sequencer (
  input  logic       ckr,
  input  logic       rst_n,
  input  logic       run,
  input  logic       preset_start,
  input  logic       track_start,
  input  logic [6:0] coarse_preset,
  input  logic [8:0] fine_preset,
  input  logic       settled,
  input  logic       fault,
  output logic [3:0] state,
  output logic       track,       // track gear, else acquire gear
  output logic       load,        // fine code and integral take load_code
  output logic [8:0] load_code,
  output logic       start,       // first filter update of a run
  output logic       update,      // filter updates the fine code
  output logic [6:0] coarse
);

  // STATE CODES
  localparam logic [3:0] STATE_IDLE    = 4'd0;
  localparam logic [3:0] STATE_ACQUIRE = 4'd4;
  localparam logic [3:0] STATE_TRACK   = 4'd7;

  // CONTROL DECODE
  // run acts on the edge after it is written, and the first update already
  // uses the sample taken on the write edge.
  logic idle;

  assign idle      = state == STATE_IDLE;
  assign start     = idle && run;
  assign update    = run && (start || state == STATE_ACQUIRE || state == STATE_TRACK);
  assign load      = idle && !run;
  assign load_code = fine_preset;
  assign track     = state == STATE_TRACK || (idle && preset_start && track_start);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)
      state <= STATE_IDLE;
    else if (!run)
      state <= STATE_IDLE;
    else
      case (state)
        STATE_IDLE:    state <= (preset_start && track_start) ? STATE_TRACK : STATE_ACQUIRE;
        STATE_ACQUIRE: if (settled) state <= STATE_TRACK;
        STATE_TRACK:   if (fault) state <= STATE_ACQUIRE;
        default:       state <= STATE_IDLE;
      endcase

  // COARSE CODE
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n)                coarse <= 7'd64;
    else if (load || start)    coarse <= coarse_preset;

endmodule
