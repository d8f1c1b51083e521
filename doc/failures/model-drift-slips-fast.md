# Cycle slips in the temperature ramp at the fast corner

## Symptom

The model bench at fast_1p26V_m40C, with the parameter set fitted to the schematic blocks there, ran the drift case (lock at N = 20 and -40 C, then -40 to 125 C and back at 1 C/us) with 6 cycle slips, one loss of lock and a slowest return to within 0.5 % of 31.9 us after a band step, against 0, 0 and 2 us. The drift tracker made 54 band steps. At typ_1p20V_25C and slow_1p14V_125C the same case gave 0 slips, no loss and 0.121 us, with 46 and 35 band steps. After the temperature runs of the bench were shortened from 40 to 30 ns, the fitted coefficient at fast moved from 2349 to 2355 ppm/K and the same case gave 11 slips, one loss and 37.3 us.

## Cause

The fitted oscillator gains frequency with temperature, where the placeholder sets assumed a loss of 0.1 %/K. The temperature fit of the model bench reads these frequencies at mid-window:

| Corner | Band | -40 C (GHz) | 25 C (GHz) | 125 C (GHz) | Linear coefficient (ppm/K) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 34 | 0.763 | 0.906 | 1.148 | 2520 |
| slow_1p14V_125C | 31 | 0.608 | 0.729 | 0.914 | 2539 |
| fast_1p26V_m40C | 43 | 0.899 | 1.052 | 1.317 | 2349 |

At 1 C/us the output then moves by about 2400 ppm/us. Near 1 GHz a band is about 1.5 % wide at the fast corner (fitted mid-window frequencies of bands 21 and 42), so a band is crossed every 6 to 7 us and the ramp needs about 51 band steps, close to the 54 counted. The same case run by hand on the fast set of the 40 ns run (model/simulate.py) isolates the coefficient:

| Change to the fast set | Slips | Losses | Slowest return (us) | Band steps |
|---|---|---|---|---|
| none | 6 | 1 | 31.9 | 54 |
| linear coefficient 1200 ppm/K, no quadratic term | 0 | 0 | 0.081 | 27 |
| window_low and tap_low raised to 0.40 V | 6 | 1 | 32.7 | 54 |

So the loop keeps up with half the fitted drift, and the slips come from the rate at which the fitted oscillator crosses its bands. Why the typical and slow sets keep up with a similar coefficient has not been isolated.

## Fix

None in the model bench. The temperature coefficient belongs to the oscillator and its bias, and the stepping rule to the drift tracker.

In the clean-clone CI run of bf0496d, with the tails on their filtered bias, the model bench fitted 2460 to 2790 ppm/K and the drift case gave no slip, no loss of lock and a slowest return of 0.08 to 0.12 us at every corner. Why the fast corner slipped on the earlier fit and not on this one has not been isolated. The coefficient itself comes from the tail bias (see the note on the oscillator's temperature coefficient).
