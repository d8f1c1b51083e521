`timescale 1ns / 1fs

module window_comparator (
  input  real  vctrl,
  output logic hi,
  output logic lo
);

  real vdd;
  real window_low;
  real window_high;

  initial begin
    if (!$value$plusargs("vdd=%e", vdd)) vdd = 1.2;
    if (!$value$plusargs("window_low=%e", window_low)) window_low = 0.3 * vdd;
    if (!$value$plusargs("window_high=%e", window_high)) window_high = 0.7 * vdd;
    hi = 1'b0;
    lo = 1'b0;
  end

  always @(vctrl) begin
    hi = vctrl > window_high;
    lo = vctrl < window_low;
  end

endmodule
