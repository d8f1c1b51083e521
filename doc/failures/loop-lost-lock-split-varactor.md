# Loop lost lock with the split varactor and the enlarged amplifiers

The split varactor (two halves biased at 5/8 of vdd and at vdd) met the gain ratio of 1.5 to 1 on the varactor bench at every corner (1.23 to 1.33), and the enlarged combiners and first amplifier stage brought the quadrature run to 1.83 to 5.47 deg with all 20 samples converging. With both in the design, the loop bench at typical missed its lock figure: 2.46 ns against 0.5 ns, with vctrl at 0.894 V at the end of the run, above the window. The start deck had read band 28 at 0.626 V for 1.0 GHz with a local gain of 135 MHz/V, so the oscillator in the loop deck ran about 3.5 % slower than the start deck said, and the loop was still pulling in when it reached the top of the window. A run with a new pump and filter on the same oscillator showed the same offset at all three corners (vctrl 120 to 250 mV above the start point).

The same loop bench on the single varactor and the first-cut combiners and amplifiers gave 0.472 ns at typical again, so the design went back to them. The split varactor, the enlarged combiners and amplifiers, and the quadrature deck's 10 MOhm shunt are kept as records (doc/attempts and the varactor note) and are not in the design.

The cause of the offset is not traced. The decks differ in what drives vctrl (an ideal source in the start deck, the filter's C3 node behind R3 in the loop deck) and in the shunt on every node (10 MOhm against 1 GOhm). The varactor channels sit on vctrl, so an even-order current from the unequal halves could move vctrl's ripple and the varactor's mean capacitance in the loop deck alone. The next run holds preset for 800 ns in the loop deck and prints the feedback period against time, with vctrl once from the filter and once from a source.

The offset was later traced to the oscillator deck's 10 Mohm shunt, which loaded the varactor gate bias (see the failure note on oscillator decks that ran fast against the loop), and the split varactor with the enlarged combiners and amplifier is in the design again.
