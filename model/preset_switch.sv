`timescale 1ns / 1fs

module preset_switch (
  input  logic       preset,
  input  logic [1:0] preset_tap,
  output real        conductance,
  output real        tap_voltage
);

  real vdd;
  real tap_low;
  real tap_centre;
  real tap_high;
  real preset_resistance;

  initial begin
    if (!$value$plusargs("vdd=%e", vdd)) vdd = 1.2;
    if (!$value$plusargs("tap_low=%e", tap_low)) tap_low = 0.3 * vdd;
    if (!$value$plusargs("tap_centre=%e", tap_centre)) tap_centre = 0.5 * vdd;
    if (!$value$plusargs("tap_high=%e", tap_high)) tap_high = 0.7 * vdd;
    if (!$value$plusargs("preset_resistance=%e", preset_resistance)) preset_resistance = 2e3;
    conductance = 0.0;
    tap_voltage = tap_centre;
  end

  // the filter takes the switch as a conductance to the tap voltage
  always @(preset or preset_tap) begin
    conductance = preset ? 1.0 / preset_resistance : 0.0;
    case (preset_tap)
      2'd0: tap_voltage = tap_low;
      2'd2: tap_voltage = tap_high;
      default: tap_voltage = tap_centre;
    endcase
  end

endmodule
