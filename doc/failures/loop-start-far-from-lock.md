# Loop starts far from lock on the merged design

On the design with the split varactor and the larger ring and combiner devices, the loop bench (schematic, signoff sim) read its start point from its own oscillator runs as 0.626 V at typical, 0.626 V at slow and 0.632 V at fast, and the loop then settled toward 0.83, 0.74 and 0.85 V. The first feedback period after the release was 20.75 ns at typical, so the oscillator in the loop deck ran about 3.5 % slower at the centre tap than the start deck said. With preset at the centre tap the loop starts with a frequency error of 20 to 35 MHz on top of its 1.9 ns phase error, C1 must take in 130 to 250 mV, and the loop is still pulling in after 36 cycles (lock_error_ns 2.06, 1.20 and 1.84 ns).

The cause is not traced. The start deck reads its frequencies within about 100 ns of time zero, while the loop runs for 800 ns, so a slow drift of the varactors' gate bias after time zero is the first suspect. A scratch run of the loop deck with preset held for 800 ns, printing the feedback period against time, would show it. If the drift is confirmed, the start deck must read its frequencies after the bias has settled, or both decks must start the gate bias nodes at their settled level.

The offset was later traced to the oscillator deck's 10 Mohm shunt, which loaded the varactor gate bias (see the note on oscillator decks that ran fast against the loop).
