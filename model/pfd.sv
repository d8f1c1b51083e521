`timescale 1ns / 1fs

module pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic preset,
  output logic up,
  output logic dn,
  output logic narrow,
  output logic wide
);

  real reset_delay;
  real narrow_window;
  real wide_window;
  real first_edge;
  logic resetting;

  initial begin
    if (!$value$plusargs("reset_delay=%e", reset_delay)) reset_delay = 379e-12;
    if (!$value$plusargs("narrow_window=%e", narrow_window)) narrow_window = 1e-9;
    if (!$value$plusargs("wide_window=%e", wide_window)) wide_window = 5e-9;
    up = 1'b0;
    dn = 1'b0;
    narrow = 1'b0;
    wide = 1'b0;
    resetting = 1'b0;
    first_edge = 0.0;
  end

  // a lone edge clears the window flags once its window has passed
  task automatic expire(input real started, input real window_ns, input bit is_narrow);
    #(window_ns);
    if (first_edge == started && (up ^ dn)) begin
      if (is_narrow)
        narrow = 1'b0;
      else
        wide = 1'b0;
    end
  endtask

  task automatic set_flop(input bit reference);
    if (preset || resetting)
      return;
    if (!up && !dn) begin
      first_edge = $realtime;
      fork
        expire($realtime, narrow_window * 1e9, 1'b1);
        expire($realtime, wide_window * 1e9, 1'b0);
      join_none
    end
    if (reference)
      up = 1'b1;
    else
      dn = 1'b1;
  endtask

  always @(posedge ref_clk) set_flop(1'b1);
  always @(posedge fb_clk) set_flop(1'b0);

  // reset pulse, during which both clocks are ignored
  always @(posedge up or posedge dn)
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      narrow = ($realtime - first_edge) < narrow_window * 1e9;
      wide = ($realtime - first_edge) < wide_window * 1e9;
      #(reset_delay * 1e9);
      up = 1'b0;
      dn = 1'b0;
      resetting = 1'b0;
    end

  always @(posedge preset) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
