# Quadrature, attempt 6

The design and the quad deck are those of the fifth attempt (third quadrature sizing, phases held for the operating point, 1 Gohm shunt). This attempt changed only how the quad bench reads the spacings, because the fifth attempt showed a window error of a few degrees in the old reading.

## Reading over whole ring cycles

Each output is combined from three ring phases, so its edges repeat every three output cycles (one ring cycle). The bench now reads every spacing over the same span, from the first 0 deg edge of the segment's window to the 0 deg edge a whole number of ring cycles later, and takes the period over the same span. Each of the four phases must have exactly one edge per output cycle inside the span, and a window that holds fewer than two whole ring cycles makes the bench fail. With the phases in order the four spacings then add to 360 deg by construction, so the printed sum (quad_sum_deg) checks the phase order and that no edge was lost or added. The four spacings of each band are printed as quad_from_0_deg to quad_from_270_deg.

## Run

The quad bench at typ_1p20V_25C on the schematic, 20 mismatch samples (seeds 1 to 20), `signoff sim` of commit 095cff1 on one core, output in build/quad_whole. The figure of a sample is the worst over the probed bands (14, 19 and 24 at 0.5 vdd) that fall inside 0.80 to 1.00 GHz. Every band was read over two ring cycles and its spacings add to 360.000 deg.

| Sample | Band 14 | Band 19 | Band 24 | Figure | Old reading (85e6e9e) |
|---|---|---|---|---|---|
| 1 | 2.361 | 1.471 | 2.171 | 2.361 | 2.361 |
| 2 | 2.520 | 2.607 | 1.795 | 2.607 | 2.460 |
| 3 | 1.919 | 2.519 | 1.676 | 2.519 | 2.845 |
| 4 | 4.236 | 4.291 | 3.493 | 4.291 | 4.186 |
| 5 | 2.938 | 2.678 | 1.859 | 2.938 | 5.385 |
| 6 | 0.824 | 1.479 | out of range | 1.479 | 3.754 |
| 7 | 1.253 | 2.117 | 1.505 | 2.117 | 2.361 |
| 8 | 1.985 | 1.981 | 1.654 | 1.985 | 2.122 |
| 9 | 1.457 | 2.731 | out of range | 2.731 | 2.302 |
| 10 | 2.534 | 1.816 | 1.474 | 2.534 | 2.360 |
| 11 | out of range | 0.596 | 0.282 | 0.596 | 1.105 |
| 12 | 2.756 | 3.016 | out of range | 3.016 | 3.422 |
| 13 | 2.511 | 2.286 | out of range | 2.511 | 4.538 |
| 14 | out of range | 2.742 | 2.387 | 2.742 | 4.180 |
| 15 | 3.606 | 2.769 | 3.469 | 3.606 | 3.813 |
| 16 | 3.998 | 3.337 | 3.017 | 3.998 | 5.028 |
| 17 | 3.040 | 2.195 | 2.625 | 3.040 | 3.040 |
| 18 | 0.926 | 0.815 | 1.569 | 1.569 | 1.528 |
| 19 | 2.390 | 2.716 | 2.512 | 2.716 | 2.689 |
| 20 | 2.913 | 3.028 | 3.183 | 3.183 | 3.073 |
| worst | | | | 4.291 (sample 4) | 5.385 (sample 5) |

Figures are in degrees. The decks are the same as those of the fifth attempt's 1 Gohm run apart from their folder paths, and band 14 ran at 0.919 to 0.997 GHz, band 19 at 0.837 to 0.929 GHz and band 24 at 0.805 to 0.859 GHz. The run took 0.70 to 0.84 CPU minutes a sample and 15.3 in all. Reading the saved waveforms of the fifth attempt's 1 Gohm run with the new code gives the same figures.

## Result

Best figure: 0.596 to 4.291 deg over 20 of 20 samples, against 5 deg, worst in sample 4 at band 19 (quad bench at typ_1p20V_25C, commit 095cff1, schematic). The row is met at typical with the mismatch draw. The first segment's window is 8 ns long, so it holds two whole ring cycles for certain only above about 0.875 GHz, and a corner where band 14 runs slower than that can make the bench fail rather than read. The other corners were not run.
