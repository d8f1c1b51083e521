`timescale 1ns / 1fs

module prescaler (
  input  real        phase,
  input  real        frequency,
  input  real        stamp,
  input  int         updates,
  output logic       mon_clk,
  output logic [3:1] mon_state
);

  real next_transition;
  int  generation;
  int  position;

  // state bits as the cell's inverters give them, by steps since mon_clk rose
  function automatic logic [3:0] code(input int step);
    case (step)
      0: code = 4'b1011;
      1: code = 4'b1001;
      2: code = 4'b1101;
      3: code = 4'b0101;
      4: code = 4'b0100;
      5: code = 4'b0110;
      6: code = 4'b0010;
      default: code = 4'b1010;
    endcase
  endfunction

  initial begin
    position = 7;
    {mon_state, mon_clk} = code(position);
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

  // Johnson divide by 8, one step every output cycle
  task automatic wait_crossing(input int ticket, input real at);
    if (at > $realtime)
      #(at - $realtime);
    if (ticket != generation)
      return;
    position = (position + 1) % 8;
    {mon_state, mon_clk} = code(position);
    next_transition = next_transition + 1.0;
    arm();
  endtask

  always @(updates) arm();

endmodule
