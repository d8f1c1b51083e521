# Jitter set by the tail bias's flicker noise

The noise budget estimated 43.2 ps (typical), 21.3 ps (slow) and 40.3 ps (fast) against the 12 ps limit, while the ring's own devices gave about 2.5 ps. The six ring tails took their gate voltage straight from vbn, a diode-connected 20/1 um nmos with only about 1 pF of cap_cmim beside it. Its flicker noise reached every tail at once, and the output moves by about 7.3 GHz per volt of vbn at typical, so the bias cell's noise dominated the phase noise up to tens of MHz.

The bias cell now has a second output, vbn_ring, taken from vbn through an rhigh of about 0.6 MOhm (0.5/200 um) onto 30 pF of cap_cmim (two plates of 100 by 100 um), which puts the corner near 9 kHz. Only the ring tails use vbn_ring. The pump and the window comparators keep vbn, whose low impedance they need. The resistor's own thermal noise is counted in the estimate, because the bias share of the noise budget comes from the bias cell driving the ring.

The filter settles with an 18 us time constant after power-up, so vbn_ring needs about 150 us to come within 0.1 mV of vbn. The sequencer waits 0.5 us for the bias after enable. A calibration started within that time of power-up would search the bands at a low tail current. The ring_startup bench shows it at typ_1p20V_25C: from the 100 ns supply ramp with no initial condition, the ring no longer reaches a steady oscillation by 280 ns in bands 0, 21 or 63, because vbn_ring is still far below vbn. With the tails on vbn the same bench started band 63 within 3.3 ns at 0.203 GHz. The filter needs a start-up path, such as a switch across the resistor held on for the first tens of microseconds, or the sequencer must wait about 150 us for the bias after power-up. The switch was then built, opened by a timer in the bias cell (see the note on the bias filter start-up).

The ring's start also leaves a small charge on vbn_ring, which now decays with the same time constant instead of within nanoseconds. In the varactor_tuning bench at typical the ring ran about 1 % faster than with the tails on vbn (band 32 at mid window, 0.3133 against 0.3102 GHz), which points to about 1 mV held on vbn_ring for the whole 180 ns run. The ring_core_bands bench agrees (band 32 at 0.3137 against 0.3109 GHz), and its band 0 drift from 30 to 55 ns after the start is unchanged at 0.21 % against 0.22 %.

In simulation, ngspice's rshunt loads vbn_ring through the filter resistor. The oscillator decks need 10 MOhm of rshunt for the dividers' operating point, which would hold vbn_ring about 5 % below vbn, and the ring then failed to start in the varactor bench at typical. Those decks therefore tie the tails to vbn, the filter's own dc level. The loop bench's 1 GOhm moves vbn_ring by about 0.25 mV, about 2 MHz at the output, which the loop takes up in vctrl.
