// Reciprocals of the period and fine-gain registers, worked out on the shared engine after each write.
`timescale 1ns/1ps

// A written register is stale until a quotient taken from its new value is in. The
// period goes first, then the lowest stale segment, and every stale segment that holds
// the same gain takes the same quotient, so the four equal writes of a calibration
// cost one division.
module baftune_reciprocals (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [11:0] taps_per_period,     // 1/16 tap
  input  logic [15:0] fine_gain [4],       // 2^-16 tap a code a cycle
  input  logic        taps_written,
  input  logic [3:0]  gain_written,
  input  logic        grant,               // the engine is free for a first job
  input  logic        engine_done,
  input  logic [15:0] engine_quotient,
  output logic        engine_start,
  output logic [23:0] operand,
  output logic [31:0] argument,
  output logic        running,             // a division of this block is in the engine
  output logic        busy,                // a register is stale
  output logic [12:0] period_reciprocal,   // 2^20 / max(taps_per_period, 256)
  output logic [14:0] code_per_tap [4]     // 2^24 / max(fine_gain, 1024), 2^-8 code per tap
);

  localparam logic [11:0] TAPS_MIN   = 12'd256;
  localparam logic [15:0] GAIN_MIN   = 16'd1024;
  localparam logic [12:0] PERIOD_RESET = 13'd1638;  // 2^20 / 640
  localparam logic [14:0] GAIN_RESET   = 15'd3276;  // 2^24 / 5120

  logic       period_stale;
  logic [3:0] gain_stale;
  logic       period_job;      // the division under way is the period's
  logic [3:0] covered;         // segments that take the quotient under way

  // NEXT DIVISION
  logic [1:0]  first_stale;
  logic [15:0] chosen_gain;
  logic [3:0]  same_gain;
  logic        starting;

  always_comb begin
    first_stale = 2'd3;
    for (int s = 3; s >= 0; s--)
      if (gain_stale[s]) first_stale = 2'(s);
  end

  assign chosen_gain = fine_gain[first_stale];
  for (genvar s = 0; s < 4; s++) begin : same_gain_of
    assign same_gain[s] = gain_stale[s] && fine_gain[s] == chosen_gain;
  end

  assign busy         = running || period_stale || gain_stale != 4'd0;
  assign starting     = !running && grant && (period_stale || gain_stale != 4'd0);
  assign engine_start = starting;
  assign operand      = period_stale ? {12'd0, (taps_per_period < TAPS_MIN) ? TAPS_MIN : taps_per_period} :
                                       {8'd0, (chosen_gain < GAIN_MIN) ? GAIN_MIN : chosen_gain};
  assign argument     = period_stale ? 32'h0010_0000 : 32'h0100_0000;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      period_stale      <= 1'b0;
      gain_stale        <= '0;
      period_job        <= 1'b0;
      covered           <= '0;
      running           <= 1'b0;
      period_reciprocal <= PERIOD_RESET;
      for (int s = 0; s < 4; s++) code_per_tap[s] <= GAIN_RESET;
    end else begin
      period_stale <= taps_written || (period_stale && !(starting && period_stale));
      gain_stale   <= gain_written | (gain_stale & ~((starting && !period_stale) ? same_gain : 4'd0));

      if (starting) begin
        running    <= 1'b1;
        period_job <= period_stale;
        covered    <= period_stale ? 4'd0 : same_gain;
      end else if (running && engine_done) begin
        running <= 1'b0;
        if (period_job)
          period_reciprocal <= engine_quotient[12:0];
        for (int s = 0; s < 4; s++)
          if (covered[s]) code_per_tap[s] <= engine_quotient[14:0];
      end
    end

endmodule
