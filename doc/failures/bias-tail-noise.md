# Jitter set by the tail bias's flicker noise

The noise budget estimates 43.2 ps (typical), 21.3 ps (slow) and 40.3 ps (fast) against the 12 ps limit, while the ring's own devices give about 2.5 ps. The six ring tails take their gate voltage straight from vbn, a diode-connected 20/1 um nmos with about 1 pF of cap_cmim beside it. Its flicker noise reaches every tail at once, and the output moves by about 7.3 GHz per volt of vbn at typical, so the bias cell's noise sets the phase noise up to tens of MHz.

A trial copy of the bias cell fed the tails from a second output, vbn_ring, taken from vbn through an rhigh of about 0.6 MOhm (0.5/200 um) onto 30 pF of cap_cmim (two 100 by 100 um plates), a corner near 9 kHz. The pump and the window comparators kept vbn. With the resistor's own noise counted, the noise budget then gave 3.20 ps (typical), 2.95 ps (slow) and 2.96 ps (fast), and the ring's own devices set it (FoM about 150 dB). The varactor bench at typical read the same frequencies and gains within 0.1 %.

The trial was not taken into the design, because the filter settles with an 18 us time constant after power-up, so vbn_ring needs about 150 us to come within 0.1 mV of vbn while the sequencer waits 0.5 us for the bias. In the ring_startup bench at typical the ring no longer reached a steady oscillation by 280 ns after the supply ramp. ngspice's rshunt also loads vbn_ring through the filter resistor: 10 MOhm held it about 5 % low and stopped the ring in the oscillator decks. The filter needs a start-up path (a switch across the resistor held on while the sequencer waits for the bias, with a longer wait) before it can go in, and the oscillator decks must then keep rshunt off vbn_ring.

The filter went into the design later with a bypass opened by a timer in the bias cell (see the note on the bias filter start-up), and the oscillator decks now use a 1 Gohm shunt.
