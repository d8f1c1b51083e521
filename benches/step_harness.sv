`timescale 1ns / 1ps

module step_harness #(
  parameter logic [5:0] START_BAND = 6'd13,
  parameter logic [4:0] START_CODE = 5'd10
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic hi,
  input  logic lo,
  output logic stepped_up,
  output logic stepped_down,
  output logic [4:0] gain
);

  logic       hi_sync;
  logic       lo_sync;
  logic [5:0] band;
  logic       step_up;
  logic       step_down;
  logic       end_fast;
  logic       end_slow;
  logic signed [6:0] code_shift;
  logic signed [6:0] code_shift_last;
  logic signed [7:0] shifted;
  logic       started;

  // the comparators reach the tracker through the logic's own synchronisers
  sync2 hi_sync_stage (.clk(ref_clk), .rst_n(rst_n), .d(hi), .q(hi_sync));
  sync2 lo_sync_stage (.clk(ref_clk), .rst_n(rst_n), .d(lo), .q(lo_sync));

  // the first cycle after reset stands in for the preset, which loads the tracker's code
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      started <= 1'b0;
    else
      started <= 1'b1;

  drift_tracker tracker (
    .clk(ref_clk), .rst_n(rst_n), .enable(1'b1), .clear(!started),
    .hi(hi_sync), .lo(lo_sync), .band, .calibrated(START_CODE),
    .code_shift, .step_up, .step_down, .end_fast, .end_slow
  );

  // band register as the sequencer holds it while tracking
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      band <= START_BAND;
    else if (step_up && band != 6'd63)
      band <= band + 6'd1;
    else if (step_down && band != 6'd0)
      band <= band - 6'd1;

  assign stepped_up = band > START_BAND;
  assign stepped_down = band < START_BAND;

  always @(posedge ref_clk)
    if (step_up || step_down)
      $display("band_step %s from band %0d at %0.3f ns", step_up ? "up" : "down", band, $realtime);

  // pump code with the tracker's shift, saturated as the sequencer does it
  assign shifted = {3'b000, START_CODE} + {code_shift[6], code_shift};
  assign gain = (shifted < 0) ? 5'd0 : (shifted > 31) ? 5'd31 : shifted[4:0];

  always @(posedge ref_clk) begin
    code_shift_last <= code_shift;
    if (started && code_shift !== code_shift_last)
      $display("code_shift %0d at %0.3f ns", code_shift, $realtime);
  end

endmodule
