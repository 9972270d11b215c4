// Serial arithmetic engine shared by the calibrations and the drift tracker.
`timescale 1ns/1ps

// A product takes one cycle for each multiplier bit up to its highest one and a
// cycle that shifts it into place, a quotient 16 cycles at one bit a cycle. The
// result stands from the done cycle until the next start, and a start on the done
// edge chains the next job without a gap.
module baftune_engine (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        start,        // a job is loaded on this edge
  input  logic        divide,       // restoring division, else shift-add product
  input  logic        abort,        // the job under way is dropped on this edge
  input  logic [23:0] operand,      // multiplicand or divisor
  input  logic [31:0] argument,     // multiplier in [17:0], or the dividend
  output logic        busy,
  output logic        done,         // the result is ready in this cycle
  output logic [23:0] held,         // the operand of the job under way
  output logic [41:0] product,
  output logic [15:0] quotient
);

  logic        dividing;
  logic [4:0]  count;
  logic [23:0] upper;      // product's upper bits, or the remainder
  logic [17:0] lower;      // multiplier and product's lower bits, or dividend and quotient

  // ONE STEP
  logic [24:0]        multiply_sum;
  logic signed [25:0] divide_trial;

  assign multiply_sum = {1'b0, upper} + (lower[0] ? {1'b0, held} : 25'd0);
  assign divide_trial = signed'({1'b0, upper, lower[15]}) - signed'({2'b00, held});

  // Once the multiplier bits still to come (lower[count:0]) are all zero, the rest of
  // the product is only a shift, which the next edge makes in one step.
  logic [17:0] pending_mask;
  logic        rest_zero;
  logic [41:0] aligned;

  assign pending_mask = 18'((19'd2 << count) - 19'd1);
  assign rest_zero    = (lower & pending_mask) == 18'd0;
  assign aligned      = {upper, lower} >> (count + 5'd1);

  assign product  = {upper, lower};
  assign quotient = lower[15:0];

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      busy     <= 1'b0;
      done     <= 1'b0;
      dividing <= 1'b0;
      count    <= '0;
      upper    <= '0;
      lower    <= '0;
      held     <= '0;
    end else if (start) begin
      busy     <= 1'b1;
      done     <= 1'b0;
      dividing <= divide;
      held     <= operand;
      if (divide) begin
        count <= 5'd15;
        upper <= {8'd0, argument[31:16]};
        lower <= {2'b00, argument[15:0]};
      end else begin
        count <= 5'd17;
        upper <= '0;
        lower <= argument[17:0];
      end
    end else if (abort) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else if (busy) begin
      if (dividing) begin
        upper <= divide_trial[25] ? {upper[22:0], lower[15]} : divide_trial[23:0];
        lower <= {2'b00, lower[14:0], !divide_trial[25]};
        count <= count - 5'd1;
        if (count == 5'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end else if (rest_zero) begin
        {upper, lower} <= aligned;
        busy           <= 1'b0;
        done           <= 1'b1;
      end else begin
        upper <= multiply_sum[24:1];
        lower <= {multiply_sum[0], lower[17:1]};
        count <= count - 5'd1;
        if (count == 5'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end else begin
      done <= 1'b0;
    end

endmodule
