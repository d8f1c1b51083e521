# Frequency error after lock at the slow corner

## Symptom

With the parameter set fitted at slow_1p14V_125C (five-bit pump, filter of the loop dynamics plan), every run of the model's lock case at N = 16 and 20 over the eight counter phases failed the testbench's check that the output lies within 100 ppm of N times the reference over the 100 reference cycles after the lock flag. At N = 20 and counter phase 7 the error was 124 ppm (band 25, code 21, lock after 16.3 us), and 5 us later it was 0 ppm. The lock_us row is still met (17.6 us, band_edge case), and the same case passes at typ_1p20V_25C (47 ppm at N = 20).

## Cause

The loop is still settling when the lock flag rises. The lock detector needs 32 cycles inside the narrow window, and an error of 124 ppm moves the feedback edge by 2.5 ps a cycle, so a slow tail passes it. At slow the fitted R1 and C1 are 13.40 kOhm and 42.9 pF, so R1 C1 is 575 ns against 468 ns at typical, and the tail of the zero is slower. Runs of the same case with one parameter changed (N = 20, phase 7) gave:

| Change | Error after lock (ppm) |
|---|---|
| none | 124.2 |
| R1 and C1 at their typical fit (11.99 kOhm, 39.0 pF) | 79.5 |
| preset switch 200 Ohm in place of 2 kOhm | 122.1 |
| PFD reset delay at its typical fit (427 ps) | 124.2 |
| unit current at its typical fit | 125.7 |

The preset hold and the distance from the centre tap are not the cause, because band 25 needs vctrl within 12 mV of the centre tap at this corner.

## Fix

None yet. The lock detector can wait longer after the preset is released, or the hold can be scaled to the slow corner's R1 C1, both changes of the sequencer.

In the clean-clone CI run of bf0496d, with the tails on their filtered bias, the same check failed in 10 runs at slow, 1 at fast and none at typical (model_case_failures). The case stays on the pending list.

The lock detector's quiet count is now 64 cycles (see the note on the lock flag before the loop has settled at the fast corner), which delays the flag by 0.64 us and took the error after lock at fast from up to 112 ppm to up to 12 ppm. The slow corner's figures with that count are in the model document.
