`timescale 1ps / 1ps

module monitor_harness (
  input  logic       ref_clk,
  input  logic       mon_clk,
  input  logic [3:1] mon_state,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] window_select,
  input  logic [4:0] divide,
  output logic       count_valid,
  output logic       count_flag
);

  logic [11:0] count;
  logic        busy;
  logic        ref_lost;

  frequency_monitor monitor (
    .ref_clk(ref_clk),
    .mon_clk(mon_clk),
    .mon_state(mon_state),
    .rst_n(rst_n),
    .window_select(window_select),
    .start(start),
    .abort(1'b0),
    .divide(divide),
    .count(count),
    .count_valid(count_valid),
    .count_flag(count_flag),
    .busy(busy),
    .ref_lost(ref_lost)
  );

  // sampled at the edge that ends the pulse, when count and count_flag have settled
  always @(posedge ref_clk)
    if (count_valid)
      $display("monitor_reading divide %0d count %0d flag %0d lost %0d cycles %0d at %0t ps",
               divide, count, count_flag, ref_lost, monitor.cycles, $time);

endmodule
