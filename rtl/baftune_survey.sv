// Survey of a neighbouring band and the gain table on the line through both fine-gain measurements.
`timescale 1ns/1ps

// After the step calibration the lock point is moved one band up or down, as a
// handover moves it, up from a code in the lower half of the range and down from
// one in the upper half, so that the two measurements span most of the window.
// Nothing is surveyed when neither side has a band and a lock code in range. The
// sequencer runs the fine-gain calibration in that band and moves back. The line's
// scales are worked out on the shared engine while the survey measures, and the
// table is written a segment at a time once the loop is back in its own band.
module baftune_survey (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               run,
  input  logic               active,         // the sequencer is in the survey state
  input  logic               restart,        // the step calibration is done: a survey is due
  input  logic               main_done,      // the fine-gain calibration in the band found is done
  input  logic               survey_done,    // the survey's own fine-gain calibration is done
  input  logic               survey_abort,   // a survey read saturated, the table stays as it is
  input  logic [6:0]         coarse,
  input  logic [8:0]         integral_code,
  input  logic [12:0]        integral,       // 1/16 code
  input  logic [1:0]         segment,        // of the fine code
  input  logic [15:0]        step_up,        // 1/16 code
  input  logic [15:0]        step_down,      // 1/16 code
  input  logic [15:0]        gain_table [4],
  input  logic               grant,          // the engine is free for a first job
  input  logic               engine_done,
  input  logic [41:0]        engine_product,
  input  logic [15:0]        engine_quotient,
  output logic               engine_start,
  output logic               engine_divide,
  output logic [23:0]        operand,
  output logic [31:0]        argument,
  output logic               running,        // a job of the survey is in the engine
  output logic               busy,           // a job is waiting or under way
  output logic               leave,          // the survey ends on this edge
  output logic               survey_up,      // it moves one band up on this edge, else down
  output logic               surveyed_up,
  output logic               surveyed_down,
  output logic               moving,         // the integral moves by move_by on this edge
  output logic signed [16:0] move_by,        // 1/16 code
  output logic               table_enable,   // one segment of the table is written on this edge
  output logic [1:0]         table_segment,
  output logic [15:0]        table_value
);

  localparam logic [9:0] SURVEY_HIGH = 10'd479;  // highest lock code a survey band may need
  localparam logic [9:0] SURVEY_LOW  = 10'd32;

  logic        back;            // the surveyed band is measured, the way back is next
  logic [1:0]  main_segment;    // where the fine-gain calibration measured
  logic [8:0]  main_code;       // fine code of that measurement
  logic [1:0]  survey_segment;  // where the survey measured
  logic        survey_failed;
  logic [12:0] home_integral;   // integral settled in the band found, restored after the survey

  logic [10:0]        survey_above, survey_below;
  logic [1:0]         above_segment, below_segment;
  logic               survey_up_ok, survey_down_ok;
  logic               survey_down;

  assign survey_above = {2'b00, integral_code} + {1'b0, step_up[13:4]};
  assign survey_below = {2'b00, integral_code} - {1'b0, step_down[13:4]};

  baftune_segment #(.WIDTH(11)) above_segment_of (.code(survey_above), .segment(above_segment));
  baftune_segment #(.WIDTH(11)) below_segment_of (.code(survey_below), .segment(below_segment));

  assign survey_up_ok   = coarse != 7'd127 && step_up[15:14] == 2'd0 && survey_above <= {1'b0, SURVEY_HIGH} &&
                          above_segment > main_segment;
  assign survey_down_ok = coarse != 7'd0 && step_down[15:14] == 2'd0 && !survey_below[10] &&
                          survey_below >= {1'b0, SURVEY_LOW} && below_segment < main_segment;
  assign survey_up      = survey_up_ok && (!survey_down_ok || !integral_code[8]);
  assign survey_down    = survey_down_ok && !survey_up;

  // The way back restores the integral that the band found had settled on. A move by the
  // band step would miss by the change of fine gain between the two lock codes (6 % at ff),
  // which the track gear takes about 100 cycles to pull in.
  logic any_way;

  assign any_way = back ? (surveyed_up || surveyed_down) : (survey_up || survey_down);
  assign moving  = active && any_way;
  assign leave   = back || !any_way;
  assign move_by = !back ? (survey_up ? signed'({1'b0, step_up}) : -signed'({1'b0, step_down})) :
                   signed'({4'd0, home_integral}) - signed'({4'd0, integral});

  // GAIN TABLE
  // Every segment takes the gain at its centre code on the line through both
  // measurements, placed at their codes. The codes lie a band step apart, so the
  // slope divides by the step register of the survey's direction. Placing the
  // measurements at their segment indices instead left the far segments up to 40 %
  // off at tt. A segment's scale is the step's reciprocal times its centre's offset
  // from the main measurement, at most 8191 times 400 in magnitude.
  localparam logic [1:0] JOB_INVERSE = 2'd0;  // 2^20 over the survey's step
  localparam logic [1:0] JOB_SCALE   = 2'd1;  // the reciprocal times the first centre's offset
  localparam logic [1:0] JOB_TABLE   = 2'd2;  // the gain change times a segment's scale

  logic               scales_pending, table_pending;
  logic [1:0]         job;
  logic [12:0]        step_inverse;       // 2^20 / survey step in 1/16 code
  logic signed [23:0] scale;              // of the segment in hand
  logic [1:0]         segment_index;
  logic signed [16:0] table_change;       // survey gain less main gain, taken as the table starts
  logic [15:0]        table_main;         // main gain, taken as the table starts
  logic               applying, starting;

  assign applying = running && engine_done;
  assign starting = !running && grant && (scales_pending || table_pending);
  assign busy     = running || scales_pending || table_pending;

  logic [13:0]        survey_step_value;
  logic [9:0]         first_offset;       // 112 less the main code, magnitude
  logic signed [23:0] first_scale;
  logic signed [23:0] centre_scale;       // 96 codes between centres
  logic signed [23:0] next_scale;
  logic signed [16:0] gain_change;

  assign survey_step_value = surveyed_up ? step_up[13:0] : step_down[13:0];
  assign first_offset      = (main_code > 9'd112) ? {1'b0, main_code} - 10'd112 : 10'd112 - {1'b0, main_code};
  assign first_scale       = (main_code > 9'd112) ? -signed'(engine_product[23:0]) : signed'(engine_product[23:0]);
  assign centre_scale      = signed'({5'd0, step_inverse, 6'd0}) + signed'({6'd0, step_inverse, 5'd0});
  assign next_scale        = scale + centre_scale;
  assign gain_change       = signed'({1'b0, gain_table[survey_segment]}) - signed'({1'b0, gain_table[main_segment]});

  logic [23:0] scale_size, next_scale_size;
  logic [15:0] change_size, table_change_size;

  assign scale_size        = scale[23] ? 24'(-scale) : scale;
  assign next_scale_size   = next_scale[23] ? 24'(-next_scale) : next_scale;
  assign change_size       = gain_change[16] ? 16'(-gain_change) : gain_change[15:0];
  assign table_change_size = table_change[16] ? 16'(-table_change) : table_change[15:0];

  // The product takes the sign of the change times the scale and is shifted down with
  // its floor. The survey's direction sets which way the line runs from the main gain.
  logic               product_negative;
  logic signed [41:0] signed_product;
  logic signed [25:0] shifted;
  logic signed [25:0] value;
  logic [15:0]        gain_floor, gain_ceiling;

  assign product_negative = table_change[16] ^ scale[23];
  assign signed_product   = product_negative ? -signed'(engine_product) : signed'(engine_product);
  assign shifted          = 26'(signed_product >>> 16);
  assign value            = signed'({10'd0, table_main}) + (surveyed_up ? shifted : -shifted);
  assign gain_floor       = {1'b0, table_main[15:1]};
  assign gain_ceiling     = table_main[15] ? 16'hFFFF : {table_main[14:0], 1'b0};
  assign table_value      = (value < signed'({10'd0, gain_floor})) ? gain_floor :
                            (value > signed'({10'd0, gain_ceiling})) ? gain_ceiling : value[15:0];
  assign table_segment    = segment_index;
  assign table_enable     = applying && job == JOB_TABLE;

  always_comb begin
    engine_start  = 1'b0;
    engine_divide = 1'b0;
    operand       = scale_size;
    argument      = {16'd0, table_change_size};
    if (starting) begin
      engine_start = 1'b1;
      if (scales_pending) begin
        engine_divide = 1'b1;
        operand       = (survey_step_value < 14'd256) ? 24'd256 : {10'd0, survey_step_value};
        argument      = 32'h0010_0000;
      end else begin
        argument = {16'd0, change_size};
      end
    end else if (applying)
      case (job)
        JOB_INVERSE: begin
          engine_start = 1'b1;
          operand      = {8'd0, engine_quotient};
          argument     = {22'd0, first_offset};
        end
        JOB_TABLE:
          if (segment_index != 2'd3) begin
            engine_start = 1'b1;
            operand      = next_scale_size;
          end
        default: ;
      endcase
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      scales_pending <= 1'b0;
      table_pending  <= 1'b0;
      running        <= 1'b0;
      job            <= JOB_INVERSE;
      step_inverse   <= '0;
      scale          <= '0;
      segment_index  <= '0;
      table_change   <= '0;
      table_main     <= '0;
    end else if (!run) begin
      scales_pending <= 1'b0;
      table_pending  <= 1'b0;
      running        <= 1'b0;
    end else begin
      if (active && !leave)
        scales_pending <= 1'b1;
      if (active && back && (surveyed_up || surveyed_down) && !survey_failed)
        table_pending <= 1'b1;

      if (starting) begin
        running <= 1'b1;
        if (scales_pending) begin
          scales_pending <= 1'b0;
          job            <= JOB_INVERSE;
        end else begin
          table_pending <= 1'b0;
          job           <= JOB_TABLE;
          segment_index <= '0;
          table_change  <= gain_change;
          table_main    <= gain_table[main_segment];
        end
      end else if (applying)
        case (job)
          JOB_INVERSE: begin
            step_inverse <= engine_quotient[12:0];
            job          <= JOB_SCALE;
          end
          JOB_SCALE: begin
            scale   <= first_scale;
            running <= 1'b0;
          end
          default:
            if (segment_index != 2'd3) begin
              scale         <= next_scale;
              segment_index <= segment_index + 2'd1;
            end else begin
              running <= 1'b0;
            end
        endcase
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      back           <= 1'b0;
      surveyed_up    <= 1'b0;
      surveyed_down  <= 1'b0;
      main_segment   <= '0;
      main_code      <= '0;
      survey_segment <= '0;
      survey_failed  <= 1'b0;
      home_integral  <= '0;
    end else begin
      if (restart) begin
        back          <= 1'b0;
        surveyed_up   <= 1'b0;
        surveyed_down <= 1'b0;
        survey_failed <= 1'b0;
      end else if (active && !leave) begin
        back          <= 1'b1;
        home_integral <= integral;
        surveyed_up   <= survey_up;
        surveyed_down <= survey_down;
      end
      if (main_done) begin
        main_segment <= segment;
        main_code    <= integral_code;
      end
      if (survey_done)
        survey_segment <= segment;
      if (survey_abort)
        survey_failed <= 1'b1;
    end

endmodule
