# Quadrature, attempt 8

The slices were reordered to a1 b1 a2 b3 a3 b2, with the combiners comb90, comb0, comb270 and comb180 under the middle slices. In that order each node of ring a spans as many slices as its counterpart in ring b (000 and 090 span 220 um, 120 and 030 span 176 um, 060 and 150 span 88 um), and the counterparts' tracks lie side by side in the bus. The bank tile was redrawn with its capacitors 1.2 times larger (commit bc782f7).

## Run

The quad bench at typ_1p20V_25C, 20 mismatch samples, `signoff sim` of bc782f7 on two cores in /work/runs/lead/R1 (extracted core).

| Figure | Value |
|---|---|
| phase_error_deg | 0.79 to 5.484 (sigma 1.47), 2 of 20 samples over 5 deg (samples 2 and 11, 5.255 and 5.484) |
| quad_from_0_deg | 86.92 to 94.71 |
| quad_from_90_deg | 84.52 to 90.84 |
| quad_from_180_deg | 89.47 to 95.26 |
| quad_from_270_deg | 85.56 to 91.39 |

Ring a's nodes now carry 420.0 fF of wiring and ring b's 428.7 fF, and partners differ by at most 0.5 fF. The schematic of the same core read its combined nodes' spacings at 89.6 to 90.4 deg in the core deck (typical, band 14, 0.5 vdd), the extracted core at 87.1 to 92.9 deg, and the extracted core with every ring-to-ring capacitance removed at 88.6 to 91.2 deg. About half of the remaining error therefore comes from coupling between ring nodes, which pulls a node's phase by its quadrature part: the sum over a node's couplings of C sin(difference of phase) runs from -1.23 fF (ring240) to +0.87 fF (ring030). Removing only the couplings within a ring, only those across the rings, or only the partners' gave part of the gain each.
