`timescale 1ns / 1fs

module divider (
  input  real        phase,
  input  real        frequency,
  input  real        stamp,
  input  int         updates,
  input  logic [3:0] p,
  output logic       fb_clk
);

  real divider_delay;
  real next_transition;
  int  modulus;
  int  generation;
  logic level;

  initial begin
    if (!$value$plusargs("divider_delay=%e", divider_delay)) divider_delay = 0.5e-9;
    fb_clk = 1'b0;
    level = 1'b0;
    modulus = 20;
    next_transition = 0.0;
    generation = 0;
  end

  // time at which the oscillator's phase reaches the next transition, from its last update
  function automatic real crossing_time;
    return stamp + (next_transition - phase) / frequency * 1e9;
  endfunction

  task automatic arm;
    generation = generation + 1;
    if (frequency > 0.0 && !$isunknown(p))
      fork
        wait_crossing(generation, crossing_time());
      join_none
  endtask

  // the modulus is taken at each rising edge, high for half the cycle
  task automatic wait_crossing(input int ticket, input real at);
    if (at > $realtime)
      #(at - $realtime);
    if (ticket != generation)
      return;
    level = !level;
    fb_clk <= #(divider_delay * 1e9) level;
    if (level) begin
      modulus = 16 + p;
      next_transition = next_transition + modulus / 2;
    end else
      next_transition = next_transition + (modulus - modulus / 2);
    arm();
  endtask

  always @(updates or p) arm();

endmodule
