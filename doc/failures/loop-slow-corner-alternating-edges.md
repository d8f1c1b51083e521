# Feedback edges alternate at the slow corner

The loop bench at the slow corner (schematic, centred varactor) started 1.88 ns from lock and ended 3.40 ns off in a 32-cycle run with signoff sim, and 2.25 ns off in the 36-cycle run of CI. From the fifth cycle on, the reference-to-feedback error alternates between two values about 0.45 ns apart on every reference cycle (1.78 and 2.25 ns, then 1.73 and 2.23 ns), while vctrl moves by less than 15 mV between cycles. The oscillator cannot jump by that much in one reference period, so the alternation comes after the ring, in the divider or its output buffer, which are at their slowest at this corner (1.14 V, 125 C). Earlier in the same run the error also jumped from 2.3 to 3.9 ns in one cycle.

The cause is not traced yet. The next step is a divider bench at the slow corner with the oscillator's real output edge rate near 1.0 GHz, at N = 20, printing every output period, and a look at the first 2/3 cell's modulus output, which sets fb_clk's edge.
