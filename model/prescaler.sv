`timescale 1ns / 1fs

module prescaler (
  input  real  phase,
  input  real  frequency,
  input  real  stamp,
  input  int   updates,
  output logic mon_clk
);

  real next_transition;
  int  generation;

  initial begin
    mon_clk = 1'b0;
    generation = 0;
    // fed from the 90 degree output
    next_transition = 0.25;
  end

  function automatic real crossing_time;
    return stamp + (next_transition - phase) / frequency * 1e9;
  endfunction

  task automatic arm;
    generation = generation + 1;
    if (frequency > 0.0)
      fork
        wait_crossing(generation, crossing_time());
      join_none
  endtask

  // divide by 8, one toggle every four output cycles
  task automatic wait_crossing(input int ticket, input real at);
    if (at > $realtime)
      #(at - $realtime);
    if (ticket != generation)
      return;
    mon_clk = !mon_clk;
    next_transition = next_transition + 4.0;
    arm();
  endtask

  always @(updates) arm();

endmodule
