`timescale 1ns / 1ps

module lock_detector #(
  parameter LOCK_CYCLES = 96,  // the R1 C1 tail after release is inside 100 ppm by then
  parameter LOSS_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic narrow,
  input  logic wide,
  input  logic count_valid,
  input  logic count_flag,
  input  logic ref_lost,
  output logic locked,
  output logic loss
);

  logic [6:0] inside_cycles;
  logic [3:0] outside_cycles;
  logic       armed;
  logic       count_hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      inside_cycles <= 7'd0;
      outside_cycles <= 4'd0;
      armed <= 1'b0;
      count_hold <= 1'b0;
      locked <= 1'b0;
      loss <= 1'b0;
    end else begin
      loss <= 1'b0;

      if (!run) begin
        inside_cycles <= 7'd0;
        outside_cycles <= 4'd0;
        armed <= 1'b0;
        count_hold <= 1'b0;
        locked <= 1'b0;
      end else if (!locked) begin
        outside_cycles <= 4'd0;
        armed <= 1'b0;
        if (count_valid && !count_flag)
          count_hold <= 1'b0;

        // after a loss on the count, the phase windows alone cannot declare lock again
        if (ref_lost || !narrow || count_hold)
          inside_cycles <= 7'd0;
        else if (inside_cycles == 7'(LOCK_CYCLES - 1)) begin
          inside_cycles <= 7'd0;
          locked <= 1'b1;
        end else
          inside_cycles <= inside_cycles + 7'd1;
      end else begin
        outside_cycles <= wide ? 4'd0 : outside_cycles + 4'd1;

        // the first count after lock may have started before it, so only later counts clear lock
        if (count_valid)
          armed <= 1'b1;

        if (count_valid && count_flag && armed)
          count_hold <= 1'b1;

        if (ref_lost || (!wide && outside_cycles == 4'(LOSS_CYCLES - 1))
            || (count_valid && count_flag && armed)) begin
          locked <= 1'b0;
          loss <= 1'b1;
          outside_cycles <= 4'd0;
          armed <= 1'b0;
        end
      end
    end

endmodule
