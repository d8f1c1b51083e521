# Typical lock misses with the crossover at 2.2 MHz

With the 5-bit pump set for a 2.2 MHz crossover (code 7, 13 units, 107 uA, Icp R1 of 1.28 V) and the filter of the loop dynamics (R1 12 kOhm, C1 39 pF, C2 0.32 pF, R3 2.2 kOhm), the loop bench at typical (schematic, band 23, local gain 216 MHz/V) crossed zero error after 160 ns, undershot to -0.77 ns at 280 ns and relaxed with R1 C1 (0.47 us). lock_error_ns read 0.637 ns, and 0.630 ns once the pump's groups stayed on through preset, against 0.5 ns. The 4-bit pump at its floor (10 units of 13.3 uA, Icp R1 of 1.6 V, a crossover near 2.75 MHz, C1 50 pF, C2 0.55 pF) read 0.472 ns in the same bench.

The undershoot is the charge that C1 must give back. Preset holds vctrl at the window's centre (0.600 V) while lock lies at 0.578 V, and the integral path also takes in charge while the 1.9 ns start error is removed. Both are pumped back out with a phase error whose size goes as one over Icp R1, and it decays with R1 C1, which is close to the 0.4 us window of the last 20 cycles. A linear model of the same loop (ideal pump and PFD, linear oscillator, same filter and start) removes the start error at 0.5 ns a cycle and ends at 0.42 ns. The transistor loop removed it at only 0.17 ns a cycle over the first two cycles after the release, with vctrl moving by 3 mV, and then at 0.4 to 0.45 ns a cycle, which leaves C1 holding more charge and the undershoot deeper. The first two cycles are not traced yet. A 2 ns up pulse lifts vp by about 0.5 V across the 0.32 pF of C2, above the window and near the pump's compliance, where the oscillator's gain is far below its local value, so the proportional kick of a large error is weaker than the small-signal loop assumes.

Not fixed. Ways out are a loop gain near the top of its budget (the linear model gives 0.33 ns at 16 units), a larger C2 against the phase margin, or a run that lasts until the tail has settled, which at the fast corner needs the two-run method.

The loop bench now runs by the two-run method, whose settling run lasts 150 reference cycles, so the tail has settled before the last 20 (lock_error_ns 0.096 ns at typical in the clean-clone CI run of bf0496d).
