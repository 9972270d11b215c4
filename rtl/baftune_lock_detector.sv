// Lock detector on the normalised phase error.
`timescale 1ns/1ps

module baftune_lock_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               enable,          // loop closed, either gear
  input  logic               track,           // lock is only set in the track gear
  input  logic signed [6:0]  tap_error,       // -32 to 32
  input  logic [12:0]        reciprocal,      // 2^20 / taps_per_period
  input  logic               saturated,       // TDC saturated or fine at a rail with no band left
  input  logic [7:0]         lock_threshold,  // 1/256 period
  input  logic [7:0]         loss_threshold,  // 1/256 period
  output logic [18:0]        magnitude,       // |phase error|, 2^-16 period
  output logic               settled,         // error within the lock threshold for SETTLE_CYCLES
  output logic               steady,          // the same for STEADY_CYCLES
  output logic               fault,           // error beyond the loss threshold or saturated too long
  output logic               lock
);

  localparam logic [4:0] LOCK_CYCLES     = 5'd16;
  localparam logic [4:0] SETTLE_CYCLES   = 5'd8;
  localparam logic [4:0] STEADY_CYCLES   = 5'd4;
  localparam logic [2:0] LOSS_CYCLES     = 3'd4;
  localparam logic [1:0] SATURATE_CYCLES = 2'd2;

  // ERROR MAGNITUDE
  // The magnitude of the normalised phase error, |tap_error| times the reciprocal in
  // 2^-16 period. It is taken from the tap error's own magnitude, which is quicker than
  // the product's, and equals it exactly: 32 taps times 8191 stays below 2^18.
  logic [5:0]  taps;
  logic        within_lock;
  logic        beyond_loss;

  assign taps        = tap_error[6] ? 6'(-tap_error) : 6'(tap_error);
  assign magnitude   = 19'(taps) * 19'(reciprocal);
  // A sample within one tap is good as well, because at the slow corner one tap
  // is longer than the lock threshold and a settled loop dithers by a tap.
  assign within_lock = !saturated && (magnitude < {3'd0, lock_threshold, 8'd0} ||
                                      tap_error == 7'sd0 || tap_error == 7'sd1 || tap_error == -7'sd1);
  assign beyond_loss = magnitude > {3'd0, loss_threshold, 8'd0};

  // RUN LENGTHS
  logic [4:0] within_run, within_next;
  logic [2:0] beyond_run, beyond_next;
  logic [1:0] saturate_run, saturate_next;

  assign within_next   = !within_lock ? 5'd0 : (within_run == LOCK_CYCLES) ? within_run : within_run + 5'd1;
  assign beyond_next   = !beyond_loss ? 3'd0 : (beyond_run == LOSS_CYCLES) ? beyond_run : beyond_run + 3'd1;
  assign saturate_next = !saturated ? 2'd0 : (saturate_run == SATURATE_CYCLES) ? saturate_run : saturate_run + 2'd1;

  // Both are taken only while the loop runs. They do not depend on enable, because the
  // sequencer opens the loop on a settled sample.
  assign settled = within_next >= SETTLE_CYCLES;
  assign steady  = within_next >= STEADY_CYCLES;
  assign fault   = beyond_next == LOSS_CYCLES || saturate_next == SATURATE_CYCLES;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      within_run   <= '0;
      beyond_run   <= '0;
      saturate_run <= '0;
      lock         <= 1'b0;
    end else if (!enable) begin
      within_run   <= '0;
      beyond_run   <= '0;
      saturate_run <= '0;
      lock         <= 1'b0;
    end else begin
      within_run   <= within_next;
      beyond_run   <= beyond_next;
      saturate_run <= saturate_next;
      if (!lock && track && within_next == LOCK_CYCLES)
        lock <= 1'b1;
      else if (lock && fault)
        lock <= 1'b0;
    end

endmodule
