# Lock flag before the output settled within 100 ppm

The model testbench now takes the output frequency over every reference cycle from the preset's release and checks that the lock flag comes after the last cycle off by 100 ppm or more. With the fitted set at slow_1p14V_125C (model bench, commit 3e22f8b) the output stayed within 100 ppm 0.32 to 2.52 us after release, while a quiet count of 64 cycles can raise the flag 1.28 us after the phase enters the narrow window. The 96-cycle runs put the flag 1.98 to 2.98 us after release, so a count of 64 would have put it at least 0.64 us earlier, before the 100 ppm point in at least 12 of the 32 lock and band_edge runs there. The cause is the tail of R1 C1 after release: the phase comes inside the narrow window well before the frequency stops moving.

The lock detector's quiet count is now 96 cycles. Every lock and band_edge run of the model bench at the three corners then kept the flag after the 100 ppm point, by at least 0.28 us at slow, 0.52 us at typical and 0.88 us at fast, and model_case_failures read 0. The flag costs 0.64 us more of the lock time.
