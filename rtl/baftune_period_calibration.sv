// Period calibration: taps per period from the first whole high and low runs of period-mode snapshots.
`timescale 1ns/1ps

module baftune_period_calibration (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        ratio20,
  input  logic        clear,           // the sequencer enters the calibration
  input  logic        take,            // a snapshot to take on this edge
  input  logic        high_valid,
  input  logic [6:0]  high_length,
  input  logic        low_valid,
  input  logic [6:0]  low_length,
  output logic        intervals_done,  // sixteen of each are in with this snapshot
  output logic [11:0] taps_result,     // 1/16 tap
  output logic [15:0] gain_default     // default fine gain for taps_result
);

  localparam logic [4:0] INTERVALS = 5'd16;   // of each level

  logic [10:0] high_sum;
  logic [4:0]  high_count;
  logic [10:0] low_sum;
  logic [4:0]  low_count;

  logic        high_take, low_take;
  logic [10:0] high_sum_next, low_sum_next;
  logic [4:0]  high_count_next, low_count_next;

  assign high_take       = high_valid && high_count < INTERVALS;
  assign low_take        = low_valid && low_count < INTERVALS;
  assign high_sum_next   = high_sum + (high_take ? {4'd0, high_length} : 11'd0);
  assign low_sum_next    = low_sum + (low_take ? {4'd0, low_length} : 11'd0);
  assign high_count_next = high_count + {4'd0, high_take};
  assign low_count_next  = low_count + {4'd0, low_take};
  assign intervals_done  = high_count_next == INTERVALS && low_count_next == INTERVALS;
  assign taps_result     = {1'b0, high_sum_next} + {1'b0, low_sum_next};

  // The calibration also sets every segment to the default gain for its measured
  // taps, 1e-4 of the frequency a code, so the acquire gear starts near its design
  // bandwidth while the gain is unmeasured.
  logic [17:0] taps_wide;

  assign taps_wide    = {6'd0, taps_result};
  assign gain_default = ratio20 ? 16'((taps_wide * 18'd33) >> 2) : 16'((taps_wide * 18'd13) >> 1);

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      high_sum   <= '0;
      high_count <= '0;
      low_sum    <= '0;
      low_count  <= '0;
    end else if (clear) begin
      high_sum   <= '0;
      high_count <= '0;
      low_sum    <= '0;
      low_count  <= '0;
    end else if (take) begin
      high_sum   <= high_sum_next;
      high_count <= high_count_next;
      low_sum    <= low_sum_next;
      low_count  <= low_count_next;
    end

endmodule
