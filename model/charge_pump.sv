`timescale 1ns / 1fs

module charge_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] gain,
  output real        current
);

  real unit_current;
  real offset_units;

  initial begin
    if (!$value$plusargs("unit_current=%e", unit_current)) unit_current = 8.226e-6;
    if (!$value$plusargs("offset_units=%e", offset_units)) offset_units = 6.0;
    current = 0.0;
  end

  // current into the pump node, up minus dn
  always @(up or dn or gain)
    current = (gain + offset_units) * unit_current * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));

endmodule
