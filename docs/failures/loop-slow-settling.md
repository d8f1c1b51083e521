# First closed loop settled slowly

The first transistor loop at the typical corner (loop bench, schematic) started 1.91 ns from lock and took 320 ns to stay inside 0.5 ns, with a 0.40 ns overshoot that was still decaying after 740 ns, so lock_error_ns read 0.49 against its 0.5 ns limit. The loop settled at vctrl 0.63 to 0.77 V, where the varactor's slope is about half of its slope below mid-window, and the output gain there is near 60 MHz/V instead of the 100 MHz/V the pump was sized for. The crossover was therefore near 1.2 MHz instead of 2 MHz.

The pump's unit current was raised by about 1.7 times (fewer rppd segments under the same ladder voltage, so Icp times R1 is still a fixed fraction of vdd).
