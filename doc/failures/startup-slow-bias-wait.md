# Ring steady only at the end of the bias wait at slow

At slow_1p14V_125C the startup bench reads 0.502 us from the end of the 1 us supply ramp to steady oscillation, against the sequencer's bias wait of 25 reference cycles (0.5 us after enable). The ring itself starts near 1.0 us and comes within 5 % of its final swing about 0.2 us later. What holds it back is its tail bias. The closed bypass ties vbn_ring to vbn, so vbn's mirror must charge the filter's 30 pF as well as vbn's own capacitor, and the bypass adds its on-resistance in series. In the bench's opening run at slow, vbn_ring is still 1.89 mV under its value before the opening at 1.5 us (vbn 0.72 mV), and it closes in with a time constant of about 140 ns. At 0.455 % of frequency a millivolt (gain run), that leaves the ring about 0.9 % slow when a count started at the end of a 0.5 us wait would begin, and the ramp run's cycles come within 1 % of their final period only at 1.502 us. Typical (0.22 us) and fast (0.07 us) are far inside the wait.

| Figure, opening run at slow_1p14V_125C | 1.3 us | 1.4 us | 1.5 us | 1.6 us | 1.8 us |
|---|---|---|---|---|---|
| vbn under its value before the opening (mV) | 3.57 | 1.57 | 0.72 | 0.34 | 0.09 |
| vbn_ring under its value before the opening (mV) | 8.34 | 3.90 | 1.89 | 0.95 | 0.26 |

Times count from the start of the ramp, and the values before the opening are those 1 us before the timer node crosses half vdd. The figures come from the schematic with estimated wire loads, startup bench at slow_1p14V_125C on commit 22921dd.

## Fix

The sequencer's bias wait grows from 25 to 32 reference cycles (0.64 us), one 32-cycle window, which the lock budget's 1.5 us for this wait covers, and startup_time is held to the new wait. vbn_ring is then 0.73 mV from its final value at slow, 0.33 % of frequency. The slow corner's 0.502 us then has 0.14 us of margin. The lock time grows by the same 0.14 us at every corner.

A faster charge of the filter by the bias cell (a wider bypass) was not taken. It removes only the bypass's series part, not vbn's own slew onto 30 pF, and it would move the bias's noise and the timer.
