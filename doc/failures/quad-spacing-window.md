# Quad spacings read over part of a ring cycle

## Symptom

The quad bench read 1.105 to 5.385 deg over 20 samples at typical, with samples 5 and 16 above 5 deg, and the same band read twice in one deck gave 5.39 and then 2.48 deg (sample 5, band 14). The four spacings of one segment added to 357.1 deg instead of 360.

## Cause

Every output is combined from three ring phases, and mismatch between them makes the output's periods and spacings repeat only every three output cycles (one ring cycle). In sample 5 at band 14 the delay of one pair ran 220 to 289 ps within a ring cycle. The bench averaged each pair over the edges that happened to lie in the window and took the period from all 0 deg edges, so the mean depended on where the window cut the pattern, and the four pairs were averaged over different spans. The design was not at fault.

## Fix

The spacings are now read over the same span for all four phases, from the first 0 deg edge to the 0 deg edge a whole number of ring cycles later, with the period taken over that span. A window with fewer than two whole ring cycles, or a phase with a missing or extra edge, makes the bench fail. The four spacings then add to exactly 360 deg with the phases in order, and the bench prints their sum for each band. The quad bench at typ_1p20V_25C (commit 095cff1, schematic, 20 samples) then reads 0.596 to 4.291 deg, with sample 5 at 2.938 deg and sample 16 at 3.998 deg.
