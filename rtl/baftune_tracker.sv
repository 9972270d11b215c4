// Drift tracker: hands the lock over to the next coarse band near either end of the fine range.
`timescale 1ns/1ps

// Each band step is held as a frequency and turned into codes along the hop's path through the
// segment gains (R19). The products and the quotient come from the shared engine between hops. A
// calibration that waits for the engine takes it from a conversion, which starts again afterwards.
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
  input  logic               yield_engine,     // a calibration waits for the engine
  input  logic               engine_done,
  input  logic [41:0]        engine_product,
  input  logic [15:0]        engine_quotient,
  input  logic [23:0]        engine_operand,   // multiplicand or divisor of the job under way
  output logic               engine_start,
  output logic               engine_divide,
  output logic               engine_abort,
  output logic [23:0]        operand,
  output logic [31:0]        argument,
  output logic               running,          // a job of the tracker is in the engine
  output logic               handover,         // the coarse code moves one band on this edge
  output logic               handover_up,      // up, else down
  output logic signed [16:0] move_by           // 1/16 code
);

  localparam logic [8:0] HANDOVER_HIGH   = 9'd461;  // 90 % of the fine range
  localparam logic [8:0] HANDOVER_LOW    = 9'd51;   // 10 %
  localparam logic [6:0] RESIDUAL_CYCLES = 7'd64;   // track-gear cycles from a handover to its residual

  // JOBS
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

  logic [2:0]         job;
  logic               overflow;          // the quotient would pass 16 bits
  logic               applying;          // the engine's result of this job is ready
  logic               dropped;
  logic               starting;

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
  logic [33:0]        product;
  logic [32:0]        half;
  logic               raise;
  logic               last;
  logic [16:0]        quotient_sum;
  logic [17:0]        residual_size;

  assign product       = engine_product[33:0];
  assign half          = product[33:1];
  assign raise         = hop_up ^ residual[17];
  assign last          = (walk_up ? walk_segment == 2'd3 : walk_segment == 2'd0) || left <= product[31:0];
  assign quotient_sum  = {3'b000, codes} + {1'b0, engine_quotient};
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
      load_pending     <= load_steps || (load_pending && !starting);
      residual_pending <= residual_due || (residual_pending && (!starting || load_pending));
      if (residual_due || load_steps)
        fresh <= 1'b0;
      else if (applying && job == JOB_QUOTIENT && !load_pending && !residual_pending)
        fresh <= 1'b1;
    end

  // ENGINE JOBS
  // A conversion under way is dropped when the steps are about to change, because its
  // codes would belong to the old steps, or when a calibration waits for the engine.
  assign applying = running && engine_done;
  assign dropped  = running && (job == JOB_ROOM || job == JOB_QUOTIENT) &&
                    (load_pending || residual_pending || yield_engine);
  assign starting = !running && !yield_engine;

  assign engine_abort = dropped;

  always_comb begin
    engine_start  = 1'b0;
    engine_divide = 1'b0;
    operand       = engine_operand;
    argument      = '0;
    if (dropped) begin
    end else if (starting) begin
      engine_start = 1'b1;
      if (load_pending) begin
        argument = {16'd0, step_up};
        operand  = {8'd0, gain_table[integral_segment]};
      end else if (residual_pending) begin
        argument = {14'd0, residual_size};
        operand  = {8'd0, gain_table[residual_segment]};
      end else begin
        argument = {18'd0, first_room};
        operand  = {8'd0, gain_table[integral_segment]};
      end
    end else if (applying) begin
      case (job)
        JOB_LOAD_UP: begin
          engine_start = 1'b1;
          argument     = {16'd0, step_down};
        end
        JOB_ROOM:
          if (last) begin
            engine_start  = 1'b1;
            engine_divide = 1'b1;
            argument      = left;
          end else begin
            engine_start = 1'b1;
            argument     = {18'd0, next_room};
            operand      = {8'd0, gain_table[next_segment]};
          end
        default: ;
      endcase
    end
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      frequency_up   <= '0;
      frequency_down <= '0;
      delta_up       <= 1'b1;
      delta          <= '0;
      running        <= 1'b0;
      job            <= JOB_LOAD_UP;
      overflow       <= 1'b0;
      walk_up        <= 1'b1;
      walk_segment   <= '0;
      room           <= '0;
      codes          <= '0;
      left           <= '0;
    end else if (dropped) begin
      running <= 1'b0;
    end else if (starting) begin
      running <= 1'b1;
      if (load_pending) begin
        job <= JOB_LOAD_UP;
      end else if (residual_pending) begin
        job <= JOB_RESIDUAL;
      end else begin
        job          <= JOB_ROOM;
        walk_up      <= !integral_late[12];
        walk_segment <= integral_segment;
        room         <= first_room;
        codes        <= '0;
        left         <= !integral_late[12] ? frequency_up : frequency_down;
      end
    end else if (applying)
      case (job)
        JOB_LOAD_UP: begin
          frequency_up <= product[31:0];
          job          <= JOB_LOAD_DOWN;
        end

        JOB_LOAD_DOWN: begin
          frequency_down <= product[31:0];
          running        <= 1'b0;
        end

        // Half of each residual goes to both directions (R13)
        JOB_RESIDUAL: begin
          frequency_up   <= corrected(frequency_up, half, raise);
          frequency_down <= corrected(frequency_down, half, raise);
          running        <= 1'b0;
        end

        JOB_ROOM:
          if (last) begin
            job      <= JOB_QUOTIENT;
            overflow <= left[31:16] >= engine_operand[15:0];
          end else begin
            left         <= left - product[31:0];
            codes        <= codes + room;
            walk_segment <= next_segment;
            room         <= next_room;
          end

        default: begin
          delta    <= (overflow || quotient_sum[16]) ? 16'hFFFF : quotient_sum[15:0];
          delta_up <= walk_up;
          running  <= 1'b0;
        end
      endcase

endmodule
