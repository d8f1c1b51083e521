# lock_corners, attempt 1

The loop bench was rebuilt on the two-run method. The settling run has the PFD, pump, filter, comparators and bias as schematic transistors and a behavioural oscillator and divider fitted at the corner, and runs 150 reference cycles from preset with a 2 ns phase error. The 5-bit pump, the three preset taps and the scaled filter are in the design. lock_error_ns is the largest edge error over the last 20 cycles.

| Corner | Run | settle_ns | lock_error_ns |
|---|---|---|---|
| typ_1p20V_25C | signoff sim | 860 | 0.052 |
| slow_1p14V_125C | bench code outside signoff, model bench's corner header | 760 | 0.066 |
| fast_1p26V_m40C | signoff sim | 740 | 0.134 |

The row is met at every corner in these runs. The slow corner has not yet been run by signoff sim. Best figure: 0.134 ns at fast.
