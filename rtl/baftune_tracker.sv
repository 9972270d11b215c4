// Drift tracker: hands the lock over to the next coarse band near either end of the fine range.
`timescale 1ns/1ps

// The sequencer moves the coarse code on a handover and the loop filter moves the
// integral by move_by; this module decides the handover, keeps what it moved and
// corrects both band-step registers from the residual the hop leaves.
module baftune_tracker (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               tracking,       // the sequencer is in the track gear
  input  logic               acquiring,      // the sequencer is in the acquire gear
  input  logic               tracker,        // the tracker is on
  input  logic               fault,
  input  logic [12:0]        integral,       // 1/16 code
  input  logic [6:0]         coarse,
  input  logic [15:0]        step_up,        // 1/16 code
  input  logic [15:0]        step_down,      // 1/16 code
  output logic               handover,       // the coarse code moves one band on this edge
  output logic               handover_up,    // up, else down
  output logic signed [16:0] move_by,        // 1/16 code
  output logic               steps_enable,   // the corrected steps are written on this edge
  output logic [15:0]        step_up_result,
  output logic [15:0]        step_down_result
);

  localparam logic [8:0] HANDOVER_HIGH   = 9'd461;  // 90 % of the fine range
  localparam logic [8:0] HANDOVER_LOW    = 9'd51;   // 10 %
  localparam logic [6:0] RESIDUAL_CYCLES = 7'd64;   // track-gear cycles from a handover to its residual

  logic               hop_up;
  logic signed [17:0] moved;          // integral after a handover, 1/16 code
  logic [6:0]         residual_wait;  // track-gear cycles left until a handover's residual is taken

  logic handover_down;

  assign handover_down = integral[12:4] >= HANDOVER_HIGH && coarse != 7'd0;
  assign handover_up   = integral[12:4] <= HANDOVER_LOW && coarse != 7'd127;
  assign handover      = tracker && residual_wait == 7'd0 && !fault && (handover_down || handover_up);
  assign move_by       = handover_up ? signed'({1'b0, step_up}) : -signed'({1'b0, step_down});

  // Each residual corrects both directions by half, which keeps their difference
  logic signed [17:0] residual;
  logic signed [17:0] correction;
  logic signed [17:0] corrected_up, corrected_down;

  assign residual       = signed'({5'd0, integral}) - moved;
  assign correction     = hop_up ? (residual >>> 1) : -(residual >>> 1);
  assign corrected_up   = signed'({2'b00, step_up}) + correction;
  assign corrected_down = signed'({2'b00, step_down}) + correction;

  assign step_up_result   = corrected_up < 0 ? 16'd0 : corrected_up > 18'sd65535 ? 16'hFFFF : corrected_up[15:0];
  assign step_down_result = corrected_down < 0 ? 16'd0 : corrected_down > 18'sd65535 ? 16'hFFFF : corrected_down[15:0];
  assign steps_enable     = run && tracking && !handover && residual_wait == 7'd1 && !fault;

  // The residual wait runs in the track gear only and holds through a
  // re-acquisition, so a handover that lost lock still corrects the steps.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      hop_up        <= 1'b0;
      moved         <= '0;
      residual_wait <= '0;
    end else if (!run) begin
      residual_wait <= '0;
    end else begin
      if (tracking && handover)
        residual_wait <= RESIDUAL_CYCLES;
      else if (tracking && !fault && residual_wait != 7'd0)
        residual_wait <= residual_wait - 7'd1;
      else if (!tracking && !acquiring)
        residual_wait <= '0;
      if (tracking && !fault && handover) begin
        hop_up <= handover_up;
        moved  <= signed'({5'd0, integral}) + 18'(move_by);
      end
    end

endmodule
