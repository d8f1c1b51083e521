# model_agreement, attempt 1

The loop bench compared the whole transistor loop with a linear model of the same loop on a 0.5 ns reference step. The transistor run started from the settling run's end state, with the reference placed on the feedback edge of a pre-run, and from the fourth reference edge on every edge came 0.5 ns early. The model used the pump current of the code at the settled vp, the filter values and the loads on vp and vctrl from block runs at the corner, and the slope of the fitted oscillator table at the settled vctrl. The figure is the largest difference of the feedback edge error over the eight cycles from the step on, with the transistor run's error before the step removed, as a percentage of the model's largest excursion.

| Corner | Run | model_error_pct |
|---|---|---|
| typ_1p20V_25C | signoff sim | 13.99 |
| slow_1p14V_125C | signoff sim, figures printed but not taken (see below) | 20.87 |
| fast_1p26V_m40C | signoff sim | 12.82 |

The slow corner misses by 0.87 %. Its transistor run drifted from -0.19 to -0.30 ns over the three cycles before the step, and the drift went on after it, so the error decayed to 0.10 ns where the model reaches 0.00 ns. The drift comes from the oscillator table, which is scaled by the loop deck's reading near the start point (0.59 V) while the loop settles at 0.77 V. Reading the loop deck's frequency in the transistor pre-run at the settled state, and moving the .ic state by the difference over the gain, should remove most of it. At slow, signoff did not take the printed figures because the note on the settling run's rerun quoted ngspice's message; the note was changed and slow was not run again. Best figure: 20.87 % at slow.
