# Quadrature, attempt 5

The design is the one of the fourth attempt (third quadrature sizing, temperature-flat tail, bank re-centred on 36-unit tails), and no cell was changed. This attempt changed only the quad deck: the four phases are held at the rails for the operating point, so that every sample converges (see the failure note on mismatch samples with no operating point), and the deck's shunt went from 100 Mohm back to the 1 Gohm of the other oscillator decks, which the hold made possible.

## Runs

Both runs are the quad bench at typ_1p20V_25C on the schematic, 20 mismatch samples (seeds 1 to 20), with `signoff sim` on one core. The figure of a sample is the worst over the probed bands (14, 19 and 24 at 0.5 vdd) that fall inside 0.80 to 1.00 GHz.

| Sample | 100 Mohm, af9272d | Bands in range | 1 Gohm, 85e6e9e | Bands in range |
|---|---|---|---|---|
| 1 | 2.490 | 14 | 2.361 | 14, 19, 24 |
| 2 | 6.419 | 14 | 2.460 | 14, 19, 24 |
| 3 | 3.772 | 14 | 2.845 | 14, 19, 24 |
| 4 | 7.865 | 14 | 4.186 | 14, 19, 24 |
| 5 | 3.466 | 14 | 5.385 | 14, 19, 24 |
| 6 | 4.370 | 14 | 3.754 | 14, 19 |
| 7 | 4.407 | 14 | 2.361 | 14, 19, 24 |
| 8 | 3.773 | 14 | 2.122 | 14, 19, 24 |
| 9 | 4.409 | 14 | 2.302 | 14, 19 |
| 10 | 3.835 | 14 | 2.360 | 14, 19, 24 |
| 11 | 3.048 | 14, 19 | 1.105 | 19, 24 |
| 12 | 4.148 | 14 | 3.422 | 14, 19 |
| 13 | 2.412 | 14 | 4.538 | 14, 19 |
| 14 | 3.273 | 14, 19 | 4.180 | 19, 24 |
| 15 | 3.657 | 14 | 3.813 | 14, 19, 24 |
| 16 | 1.663 | 14 | 5.028 | 14, 19, 24 |
| 17 | 3.258 | 14 | 3.040 | 14, 19, 24 |
| 18 | 1.202 | 14 | 1.528 | 14, 19, 24 |
| 19 | 1.551 | 14 | 2.689 | 14, 19, 24 |
| 20 | 3.081 | 14 | 3.073 | 14, 19, 24 |
| worst | 7.865 (sample 4) | | 5.385 (sample 5) | |

Figures are in degrees. Every sample found its operating point in both runs. At 100 Mohm band 14 ran at 0.805 to 0.891 GHz and bands 19 and 24 mostly below 0.80 GHz, because the shunts lowered the tails' filtered bias (failure note on oscillator decks that ran fast against the loop). At 1 Gohm band 14 runs at 0.919 to 1.018 GHz, near the tune bench's curve at typical. The 1 Gohm run took 0.71 to 0.82 CPU minutes a sample and 15.1 in all, so the bench's time-out is now 3 minutes a sample.

## Window of the spacing figure

Each output is combined from three ring phases, and mismatch between them makes every output's edges repeat with a period of three output cycles (one ring cycle). The spacing delays of sample 5 at band 14 run 264 to 276 ps for one pair and 220 to 289 ps for another within each ring cycle. The bench averages the delays over the edges inside the segment's window, which is rarely a whole number of ring cycles, so the mean depends on where the window falls. In sample 5 the four spacings of the first segment add to 357.1 deg. A scratch deck of sample 5 with band 14 twice in a row read 5.39 and then 2.48 deg, and sample 16 with band 24 twice read 2.83 and then 5.37 deg.

Averaging each pair over a whole number of ring cycles, and taking the period over the same cycles, was tried as a scratch analysis of the saved waveforms of the 1 Gohm run (the bench was not changed). The four spacings then add to 360 within 1.3 deg, the repeated bands agree within 0.8 deg (3.24 and 2.52 deg for band 14 of sample 5, 2.73 and 3.42 deg for band 24 of sample 16), and the 20 samples read 0.60 to 4.66 deg (sample 4, band 19). The first segment still reads up to 0.7 deg above a later one of the same band, so the ring's start may not have settled fully by 12 ns.

## Result

Best figure: 1.105 to 5.385 deg over 20 of 20 samples, against 5 deg, with samples 5 and 16 above the limit (quad bench at typ_1p20V_25C, 1 Gohm, commit 85e6e9e, schematic). The spacing figure has a window error of a few degrees, so the bench's measurement over whole ring cycles should come next, with a test that holds a three-cycle pattern. The scratch analysis suggests that the design meets 5 deg once that is done, but no bench run has shown it.
