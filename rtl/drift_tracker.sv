`timescale 1ns / 1ps

module drift_tracker #(
  parameter PERSIST_CYCLES = 8,
  parameter HOLD_OFF_CYCLES = 100
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       clear,
  input  logic       hi,
  input  logic       lo,
  input  logic [5:0] band,
  output logic       step_up,
  output logic       step_down,
  output logic       end_fast,
  output logic       end_slow
);

  logic [3:0] hi_cycles;
  logic [3:0] lo_cycles;
  logic [6:0] hold_off;
  logic       hi_due;
  logic       lo_due;

  assign hi_due = hi && !lo && (hi_cycles == 4'(PERSIST_CYCLES - 1));
  assign lo_due = lo && !hi && (lo_cycles == 4'(PERSIST_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hi_cycles <= 4'd0;
      lo_cycles <= 4'd0;
      hold_off <= 7'd0;
      step_up <= 1'b0;
      step_down <= 1'b0;
      end_fast <= 1'b0;
      end_slow <= 1'b0;
    end else begin
      step_up <= 1'b0;
      step_down <= 1'b0;

      if (clear) begin
        end_fast <= 1'b0;
        end_slow <= 1'b0;
      end

      if (!enable) begin
        hi_cycles <= 4'd0;
        lo_cycles <= 4'd0;
        hold_off <= 7'd0;
      end else if (hold_off != 7'd0) begin
        hold_off <= hold_off - 7'd1;
        hi_cycles <= 4'd0;
        lo_cycles <= 4'd0;
      end else begin
        hi_cycles <= (hi && !lo) ? hi_cycles + 4'd1 : 4'd0;
        lo_cycles <= (lo && !hi) ? lo_cycles + 4'd1 : 4'd0;

        // hi means vctrl above the window, so the oscillator needs a faster band
        if (hi_due) begin
          hold_off <= 7'(HOLD_OFF_CYCLES);
          if (band == 6'd0)
            end_fast <= 1'b1;
          else begin
            step_down <= 1'b1;
            end_slow <= 1'b0;
          end
        end else if (lo_due) begin
          hold_off <= 7'(HOLD_OFF_CYCLES);
          if (band == 6'd63)
            end_slow <= 1'b1;
          else begin
            step_up <= 1'b1;
            end_fast <= 1'b0;
          end
        end
      end
    end

endmodule
