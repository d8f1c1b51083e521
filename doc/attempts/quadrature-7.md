# Quadrature, attempt 7

The first run of the quad bench on the extracted core. The core was the layout of b43c3db (slices a1 b1 a2 b2 a3 b3), simulated with its fingers merged, with the bank's capacitors 1.2 times larger in area and the ring tails a third above the unit current. The bank's larger capacitors were then only written into the extracted netlist and the schematic in place, because the bank tile had not been redrawn yet.

## Run

The quad bench at typ_1p20V_25C, 20 mismatch samples, `signoff sim` on two cores in the scratch folder /work/runs/lead/C_quad (extracted core, the other blocks as schematics).

| Figure | Value |
|---|---|
| phase_error_deg | 3.964 to 10.55 (sigma 1.79), 19 of 20 samples over 5 deg |
| quad_from_0_deg | 90.97 to 99.36 |
| quad_from_90_deg | 80.18 to 88.64 |
| quad_from_180_deg | 91.91 to 99.45 |
| quad_from_270_deg | 79.45 to 88.76 |

The error is systematic: every spacing from a ring a output to a ring b output is about 5 deg long and every spacing back is as short. Ring b's six nodes carried 443 fF of extracted wiring against 402 fF on ring a's, because with that slice order ring b's nodes span 15 slices in all and ring a's 13. A deck of the core alone at typical, band 14 and 0.5 vdd read the combined nodes' spacings at 92.5, 86.8, 94.6 and 86.2 deg, and 6.7 fF added to each node of ring a brought them to 88.9, 90.6, 90.0 and 90.5 deg.
