# Quadrature, attempt 9

Each stage's inn and pcn pins, and its pcp and inp pins, run down to the bus as Metal2 stubs 0.8 um apart, and each pair couples a node of one ring to a node of the other. A grounded Metal2 line 0.3 um wide was drawn between the two stubs of each pair, from the stage tile's edge down to the shallower of the two tracks, tied by via2 to every vss shield it crossed.

## Run

The quad bench at typ_1p20V_25C, 20 mismatch samples, `signoff sim` on two cores in /work/runs/lead/R2 (extracted core, the layout of bc782f7 with the lines added).

| Figure | Value |
|---|---|
| phase_error_deg | 1.043 to 5.375 (sigma 1.43), 2 of 20 samples over 5 deg (samples 2 and 11, 5.045 and 5.375) |
| quad_from_0_deg | 87.06 to 95.06 |
| quad_from_90_deg | 84.63 to 90.74 |
| quad_from_180_deg | 89.59 to 95.05 |
| quad_from_270_deg | 85.46 to 91.32 |

The core deck read the combined nodes' spacings at 88.0 to 93.7 deg, no better than without the lines, and band 14 ran 1.2 % slower. The lines were taken out again. The coupling that sets the remaining systematic error of 2 to 3 deg is not in those stubs, and the next attempt needs the couplings of each node located by layer before anything more is drawn.
