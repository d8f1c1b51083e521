# model_agreement, attempt 2

The oscillator decks' shunt was corrected (see the failure note on oscillator decks that ran fast against the loop), so the loop now settles near the start point read by the start deck, and the table scaling reads 0.05 to 0.07 %. The linear model now starts where the transistor run starts: both runs are taken about the settled static error of the settling run, and the transistor run's first error is added to the model as a reference step at the first edge, by superposition with the 0.5 ns step. The figure is the largest difference over edges 1 to 10 as a percentage of the model's largest excursion.

| Corner | Run | model_error_pct |
|---|---|---|
| typ_1p20V_25C | signoff sim, attempt 1 comparison, corrected shunt | 28.86 |
| slow_1p14V_125C | signoff sim, attempt 1 comparison, corrected shunt | 57.58 |
| fast_1p26V_m40C | signoff sim, attempt 1 comparison, corrected shunt | 18.71 |
| typ_1p20V_25C | signoff sim, comparison from the transistor run's start | 24.17 |

At typical the edge errors about the static error after the step read 0.509, 0.455, 0.375, 0.306, 0.238, 0.186, 0.139 and 0.104 ns on transistors and 0.457, 0.377, 0.281, 0.196, 0.128, 0.077, 0.038 and 0.010 ns in the model. The transistor loop removes about 0.2 of its error a cycle where the model removes 0.2 to 0.7, so it behaves as if its loop gain were lower than the pump current at the settled vp and the slope of the fitted oscillator table say. The cause is not traced. Suspects are the oscillator's gain for a fast vctrl step (the table comes from static runs), the pump's current while vp is kicked about 0.2 V by the proportional path, and the PFD's reset pulse. Best figure: 18.71 % at fast, 24.17 % at typical.
