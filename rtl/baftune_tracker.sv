// Drift tracker: hands the lock over to the next coarse band near either end of the fine range.
`timescale 1ns/1ps

// Each band step is held as a frequency and turned into codes along the hop's path through the
// segment gains (R19). The arithmetic runs one bit a cycle between hops, to keep products off the
// long paths into the loop filter, the step check and the gain table.
module baftune_tracker (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               tracking,         // the sequencer is in the track gear
  input  logic               acquiring,        // the sequencer is in the acquire gear
  input  logic               tracker,          // the tracker is on
  input  logic               fault,
  input  logic [12:0]        integral,         // 1/16 code
  input  logic [6:0]         coarse,
  input  logic [15:0]        gain_table [4],   // 2^-16 tap a code a cycle
  input  logic               load_steps,       // the step registers are written on this edge, or a preset start
  input  logic [15:0]        step_up,          // register, 1/16 code
  input  logic [15:0]        step_down,        // register, 1/16 code
  output logic               handover,         // the coarse code moves one band on this edge
  output logic               handover_up,      // up, else down
  output logic signed [16:0] move_by           // 1/16 code
);

  localparam logic [8:0] HANDOVER_HIGH   = 9'd461;  // 90 % of the fine range
  localparam logic [8:0] HANDOVER_LOW    = 9'd51;   // 10 %
  localparam logic [6:0] RESIDUAL_CYCLES = 7'd64;   // track-gear cycles from a handover to its residual

  // ENGINE PHASES AND JOBS
  localparam logic [1:0] PHASE_IDLE     = 2'd0;
  localparam logic [1:0] PHASE_MULTIPLY = 2'd1;
  localparam logic [1:0] PHASE_DIVIDE   = 2'd2;
  localparam logic [1:0] PHASE_APPLY    = 2'd3;

  localparam logic [2:0] JOB_LOAD_UP   = 3'd0;
  localparam logic [2:0] JOB_LOAD_DOWN = 3'd1;
  localparam logic [2:0] JOB_RESIDUAL  = 3'd2;
  localparam logic [2:0] JOB_ROOM      = 3'd3;
  localparam logic [2:0] JOB_QUOTIENT  = 3'd4;

  // REGISTERS
  logic [31:0]        frequency_up;      // band steps, 2^-20 tap a cycle
  logic [31:0]        frequency_down;
  logic               fresh;             // delta converts the steps as they stand
  logic               delta_up;
  logic [15:0]        delta;             // 1/16 code
  logic               hop_up;
  logic signed [17:0] moved;             // integral after a handover, 1/16 code
  logic [6:0]         residual_wait;     // track-gear cycles left until a handover's residual is taken
  logic [12:0]        integral_late;     // a cycle late, 1/16 code
  logic               load_pending;
  logic               residual_pending;
  logic signed [17:0] residual;          // 1/16 code
  logic [1:0]         residual_segment;

  logic [1:0]         phase;
  logic [2:0]         job;
  logic [4:0]         count;
  logic [15:0]        upper;             // product's upper bits, or the remainder
  logic [17:0]        lower;             // multiplier and product's lower bits, or dividend and quotient
  logic [15:0]        operand;           // gain, multiplicand or divisor
  logic               overflow;          // the quotient would pass 16 bits

  logic               walk_up;
  logic [1:0]         walk_segment;
  logic [13:0]        room;              // codes of the path in this segment, 1/16 code
  logic [13:0]        codes;             // codes of the path before this segment, 1/16 code
  logic [31:0]        left;              // frequency not yet placed on the path

  // HANDOVER
  logic handover_down;

  assign handover_down = integral[12:4] >= HANDOVER_HIGH && coarse != 7'd0 && fresh && !delta_up;
  assign handover_up   = integral[12:4] <= HANDOVER_LOW && coarse != 7'd127 && fresh && delta_up;
  assign handover      = tracker && residual_wait == 7'd0 && !fault && (handover_down || handover_up);
  assign move_by       = handover_up ? signed'({1'b0, delta}) : -signed'({1'b0, delta});

  // RESIDUAL STROBE
  logic residual_due;
  logic residual_take;

  assign residual_take = tracking && residual_wait == 7'd1;
  assign residual_due  = run && residual_take && !fault;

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

  // PATH START
  logic [1:0]  integral_segment;
  logic [13:0] first_room;
  logic [13:0] segment_low, segment_high;

  baftune_segment #(.WIDTH(9)) integral_segment_of (.code(integral_late[12:4]), .segment(integral_segment));

  // Bounds at 0, 160, 256, 352 and 512 codes
  always_comb
    case (integral_segment)
      2'd0:    begin segment_low = 14'd0;    segment_high = 14'd2560; end
      2'd1:    begin segment_low = 14'd2560; segment_high = 14'd4096; end
      2'd2:    begin segment_low = 14'd4096; segment_high = 14'd5632; end
      default: begin segment_low = 14'd5632; segment_high = 14'd8192; end
    endcase

  assign first_room = !integral_late[12] ? segment_high - 14'(integral_late) : 14'(integral_late) - segment_low;

  // NEXT SEGMENT ON THE PATH
  logic [1:0]  next_segment;
  logic [13:0] next_room;

  assign next_segment = walk_up ? walk_segment + 2'd1 : walk_segment - 2'd1;
  assign next_room    = (next_segment == 2'd0 || next_segment == 2'd3) ? 14'd2560 : 14'd1536;

  // ARITHMETIC
  logic [16:0]        multiply_sum;
  logic signed [17:0] divide_trial;
  logic [33:0]        product;
  logic [32:0]        half;
  logic               raise;
  logic               last;
  logic [16:0]        quotient_sum;
  logic [17:0]        residual_size;

  assign multiply_sum  = {1'b0, upper} + (lower[0] ? {1'b0, operand} : 17'd0);
  assign divide_trial  = signed'({1'b0, upper, lower[15]}) - signed'({2'b00, operand});
  assign product       = {upper, lower};
  assign half          = product[33:1];
  assign raise         = hop_up ^ residual[17];
  assign last          = (walk_up ? walk_segment == 2'd3 : walk_segment == 2'd0) || left <= product[31:0];
  assign quotient_sum  = {3'b000, codes} + {1'b0, lower[15:0]};
  assign residual_size = residual[17] ? 18'(-residual) : 18'(residual);

  function automatic logic [31:0] corrected(input logic [31:0] frequency, input logic [32:0] change,
                                            input logic up);
    logic [33:0] sum;
    if (up) begin
      sum = {2'b00, frequency} + {1'b0, change};
      return sum[33:32] != 2'b00 ? 32'hFFFF_FFFF : sum[31:0];
    end
    return {1'b0, change} > {2'b00, frequency} ? 32'd0 : frequency - change[31:0];
  endfunction

  // STEP STATE
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      integral_late    <= '0;
      load_pending     <= 1'b0;
      residual_pending <= 1'b0;
      residual         <= '0;
      residual_segment <= '0;
      fresh            <= 1'b0;
    end else begin
      integral_late <= integral;
      if (residual_take) begin
        residual         <= signed'({5'd0, integral_late}) - moved;
        residual_segment <= integral_segment;
      end
      load_pending     <= load_steps || (load_pending && phase != PHASE_IDLE);
      residual_pending <= residual_due || (residual_pending && (phase != PHASE_IDLE || load_pending));
      if (residual_due || load_steps)
        fresh <= 1'b0;
      else if (phase == PHASE_APPLY && job == JOB_QUOTIENT && !load_pending && !residual_pending)
        fresh <= 1'b1;
    end

  // ENGINE
  // A conversion under way is dropped when the steps are about to change, because its
  // codes would belong to the old steps.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      frequency_up   <= '0;
      frequency_down <= '0;
      delta_up       <= 1'b1;
      delta          <= '0;
      phase          <= PHASE_IDLE;
      job            <= JOB_LOAD_UP;
      count          <= '0;
      upper          <= '0;
      lower          <= '0;
      operand        <= '0;
      overflow       <= 1'b0;
      walk_up        <= 1'b1;
      walk_segment   <= '0;
      room           <= '0;
      codes          <= '0;
      left           <= '0;
    end else if (phase != PHASE_IDLE && (job == JOB_ROOM || job == JOB_QUOTIENT) &&
                 (load_pending || residual_pending)) begin
      phase <= PHASE_IDLE;
    end else
      case (phase)
        PHASE_IDLE: begin
          phase <= PHASE_MULTIPLY;
          count <= 5'd17;
          upper <= '0;
          if (load_pending) begin
            job     <= JOB_LOAD_UP;
            lower   <= {2'b00, step_up};
            operand <= gain_table[integral_segment];
          end else if (residual_pending) begin
            job     <= JOB_RESIDUAL;
            lower   <= residual_size;
            operand <= gain_table[residual_segment];
          end else begin
            job          <= JOB_ROOM;
            lower        <= {4'd0, first_room};
            operand      <= gain_table[integral_segment];
            walk_up      <= !integral_late[12];
            walk_segment <= integral_segment;
            room         <= first_room;
            codes        <= '0;
            left         <= !integral_late[12] ? frequency_up : frequency_down;
          end
        end

        PHASE_MULTIPLY: begin
          upper <= multiply_sum[16:1];
          lower <= {multiply_sum[0], lower[17:1]};
          count <= count - 5'd1;
          if (count == 5'd0)
            phase <= PHASE_APPLY;
        end

        PHASE_DIVIDE: begin
          upper <= divide_trial[17] ? {upper[14:0], lower[15]} : divide_trial[15:0];
          lower <= {2'b00, lower[14:0], !divide_trial[17]};
          count <= count - 5'd1;
          if (count == 5'd0) begin
            phase <= PHASE_APPLY;
            job   <= JOB_QUOTIENT;
          end
        end

        default:
          case (job)
            JOB_LOAD_UP: begin
              frequency_up <= product[31:0];
              job          <= JOB_LOAD_DOWN;
              phase        <= PHASE_MULTIPLY;
              count        <= 5'd17;
              upper        <= '0;
              lower        <= {2'b00, step_down};
            end

            JOB_LOAD_DOWN: begin
              frequency_down <= product[31:0];
              phase          <= PHASE_IDLE;
            end

            // Half of each residual goes to both directions (R13)
            JOB_RESIDUAL: begin
              frequency_up   <= corrected(frequency_up, half, raise);
              frequency_down <= corrected(frequency_down, half, raise);
              phase          <= PHASE_IDLE;
            end

            JOB_ROOM:
              if (last) begin
                phase    <= PHASE_DIVIDE;
                count    <= 5'd15;
                overflow <= left[31:16] >= operand;
                upper    <= left[31:16];
                lower    <= {2'b00, left[15:0]};
              end else begin
                left         <= left - product[31:0];
                codes        <= codes + room;
                walk_segment <= next_segment;
                room         <= next_room;
                phase        <= PHASE_MULTIPLY;
                count        <= 5'd17;
                upper        <= '0;
                lower        <= {4'd0, next_room};
                operand      <= gain_table[next_segment];
              end

            default: begin
              delta    <= (overflow || quotient_sum[16]) ? 16'hFFFF : quotient_sum[15:0];
              delta_up <= walk_up;
              phase    <= PHASE_IDLE;
            end
          endcase
      endcase

endmodule
