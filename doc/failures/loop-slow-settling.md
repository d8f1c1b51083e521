# First closed loop settled slowly

The first transistor loop at the typical corner (loop bench, schematic) started 1.91 ns from lock and took 320 ns to stay inside 0.5 ns, with a 0.40 ns overshoot that was still decaying after 740 ns, so lock_error_ns read 0.49 against its 0.5 ns limit. The loop settled at vctrl 0.63 to 0.77 V, where the varactor's slope is about half of its slope below mid-window, and the output gain there is near 60 MHz/V instead of the 100 MHz/V the pump was sized for. The crossover was therefore near 1.2 MHz instead of 2 MHz.

A pump with 1.67 times the unit current (9 rppd segments under the same ladder voltage instead of 15) was built and passed its own benches. The loop that followed slipped a cycle after the preset release (see the note on the slip), and the first pump was put back so that one change at a time could be judged. A loop run with the first pump slipped the same way, so the pump was not the cause, and the larger unit current is still the fix for the low crossover.

With the PFD preset fixed, the larger unit current was tried again in the typical loop (code 13 from the measured gain) and settled worse than the first pump (0.91 ns against 0.54 ns). The low crossover was not the cause: the pump pulses lifted vctrl into the flat top of the first varactor's tuning curve (see the note on the varactor's gain collapse). The pump keeps its 13.3 uA unit current.
