# Quadrature, attempt 4

The third sizing of the previous attempt (ring pmos loads 5.66/0.37 um, coupling pair 4.24/0.37 um, combiner inverters 12 and 6/0.13 um with their load at 2.4 and 1.2/0.13 um, first amplifier stage 16 and 8/0.2 um, CC1 14 by 14 um) is now in the design, together with the temperature-flat tail current (rsil degeneration) and the bank re-centred by cutting the ring tails from 41 to 36 bias units.

## Run

The quad bench at typ_1p20V_25C, 20 mismatch samples (schematic, `signoff sim` of the quad bench after the clean-clone CI run of 09220d2). The bench probes bands 14, 19 and 24 at mid-window, which fall inside 0.80 to 1.00 GHz on the re-centred bank (bands 21, 28 and 36 of the former bank fall outside it, so the CI run of 09220d2 found no probed band in range in every sample).

| Samples | Worst | Spread | Above 5 deg | No operating point |
|---|---|---|---|---|
| 20 | 7.98 deg (sample 4) | 1.21 to 7.98 deg | 2 (samples 4 and 2, 7.98 and 6.41 deg) | sample 16 (transient op, node xvco.ring180) |

## Result

Best figure: 1.21 to 7.98 deg over 19 of 20 samples, against 5 deg. With the former bank the same sizing gave 1.15 to 4.59 deg on a scratch copy, so the lower tail current of the re-centred bank, which slows the ring and softens its edges, takes back the gain of the larger devices in the two samples that were worst before. The combiners and amplifiers also draw 6.61 mW at typical with this sizing against 2.0 mW in the budget (failure note on the combiner power). Sample 16's operating point fails as in the earlier runs. The next step is the equal-area sizing at the second attempt's W/L given in that failure note, with a deck start that holds the rings off their balanced point for the operating point.
