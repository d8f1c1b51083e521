`timescale 1ns / 1ps

module drift_tracker #(
  parameter PERSIST_CYCLES = 8,
  parameter HOLD_OFF_CYCLES = 100,
  parameter real BASE_CAPACITANCE = 40.08,  // band 0 in bank steps, typical bank fit
  parameter PUMP_OFFSET = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       clear,
  input  logic       hi,
  input  logic       lo,
  input  logic [5:0] band,
  input  logic [4:0] calibrated,
  output logic signed [6:0] code_shift,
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

  logic [15:0] reciprocal [64];
  logic [5:0]  band_last;
  logic [5:0]  units;
  logic [21:0] increment;
  logic [23:0] scaled_units;
  logic [7:0]  rounded_units;
  logic signed [8:0] shift;

  // 2^16 / (BASE_CAPACITANCE + b), the bank's total capacitance being linear in the code
  for (genvar b = 0; b < 64; b++) begin : table_entry
    localparam integer ENTRY = $rtoi(65536.0 / (BASE_CAPACITANCE + b) + 0.5);
    assign reciprocal[b] = 16'(ENTRY);
  end

  assign units = 6'(calibrated) + 6'(PUMP_OFFSET);
  assign rounded_units = 8'((scaled_units + 24'h8000) >> 16);
  assign shift = $signed({1'b0, rounded_units}) - $signed({3'b000, units});

  // past +63 the code saturates anyway
  assign code_shift = (shift > 9'sd63) ? 7'sd63 : 7'(shift);

  // The pump current follows the total capacitance, so the loop gain stays put at a held frequency.
  // Each band step moves it by units / (BASE_CAPACITANCE + calibrated band), in 1/65536 units.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band_last <= 6'd0;
      increment <= 22'd0;
      scaled_units <= 24'd0;
    end else begin
      band_last <= band;
      if (clear) begin
        increment <= units * reciprocal[band];
        scaled_units <= {2'b00, units, 16'd0};
      end else if (band == band_last + 6'd1)
        scaled_units <= scaled_units + 24'(increment);
      else if (band == band_last - 6'd1)
        scaled_units <= scaled_units - 24'(increment);
    end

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
