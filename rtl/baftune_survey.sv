// Survey of a neighbouring band and the gain table on the line through both fine-gain measurements.
`timescale 1ns/1ps

// After the step calibration the lock point is moved one band up or down, as a
// handover moves it, up from a code in the lower half of the range and down from
// one in the upper half, so that the two measurements span most of the window.
// Nothing is surveyed when neither side has a band and a lock code in range. The
// sequencer runs the fine-gain calibration in that band and moves back.
module baftune_survey (
  input  logic               ckr,
  input  logic               rst_n,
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
  output logic               leave,          // the survey ends on this edge
  output logic               survey_up,      // it moves one band up on this edge, else down
  output logic               surveyed_up,
  output logic               surveyed_down,
  output logic               moving,         // the integral moves by move_by on this edge
  output logic signed [16:0] move_by,        // 1/16 code
  output logic               table_enable,
  output logic [15:0]        table_values [4]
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
  // slope divides by the step register of the survey's direction. Its reciprocal
  // is ready 22 cycles after the move, well before the three survey pairs end.
  // Placing the measurements at their segment indices instead left the far
  // segments up to 40 % off at tt.
  logic [13:0]        survey_step_value;
  logic [12:0]        step_inverse;       // 2^20 / survey step in 1/16 code
  logic signed [16:0] gain_change;
  logic [15:0]        gain_main;
  logic [15:0]        gain_floor, gain_ceiling;

  assign survey_step_value = surveyed_up ? step_up[13:0] : step_down[13:0];

  baftune_reciprocal #(
    .DIVISOR_BITS(14), .QUOTIENT_BITS(13), .DIVIDEND_LOG2(20), .DIVISOR_MIN(256), .DIVISOR_RESET(2720)
  ) survey_inverse (
    .ckr(ckr), .rst_n(rst_n), .value(survey_step_value), .reciprocal(step_inverse)
  );

  assign gain_main    = gain_table[main_segment];
  assign gain_change  = signed'({1'b0, gain_table[survey_segment]}) - signed'({1'b0, gain_main});
  assign gain_floor   = {1'b0, gain_main[15:1]};
  assign gain_ceiling = gain_main[15] ? 16'hFFFF : {gain_main[14:0], 1'b0};

  // The first centre's scale, the step's reciprocal times its offset from the main
  // measurement, and the scale of the 96 codes between centres are registered, so that
  // the table takes two products of the gain change side by side instead of two in a
  // row. Both factors stand still long before the table is taken: main_code is set
  // ahead of the step calibration and step_inverse 22 cycles after the survey's move,
  // so the registered scales equal the present ones there.
  logic signed [23:0] first_scale;    // at most 8191 times 511, within 2^23
  logic signed [20:0] centre_scale;   // 96 times at most 8191, within 2^20
  logic signed [41:0] first_product;
  logic signed [41:0] centre_step;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      first_scale  <= '0;
      centre_scale <= '0;
    end else begin
      first_scale  <= 24'(signed'({11'd0, step_inverse}) * (24'sd112 - signed'({15'd0, main_code})));
      centre_scale <= 21'(signed'({8'd0, step_inverse}) * 21'sd96);
    end

  // gain_change times a scale is below 2^16 times 2^23
  assign first_product = 42'(gain_change) * 42'(first_scale);
  assign centre_step   = 42'(gain_change) * 42'(centre_scale);

  for (genvar s = 0; s < 4; s++) begin : table_line
    logic signed [41:0] product;
    logic signed [23:0] shifted;
    logic signed [23:0] value;

    if (s == 0)      assign product = first_product;
    else if (s == 1) assign product = first_product + centre_step;
    else if (s == 2) assign product = first_product + (centre_step <<< 1);
    else             assign product = first_product + centre_step + (centre_step <<< 1);
    assign shifted = 24'(product >>> 16);
    assign value   = signed'({8'd0, gain_main}) + (surveyed_up ? shifted : -shifted);
    assign table_values[s] = (value < signed'({8'd0, gain_floor})) ? gain_floor :
                             (value > signed'({8'd0, gain_ceiling})) ? gain_ceiling : value[15:0];
  end

  assign table_enable = active && back && (surveyed_up || surveyed_down) && !survey_failed;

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
