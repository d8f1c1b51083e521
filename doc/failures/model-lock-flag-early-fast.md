# Lock flag before the loop has settled at the fast corner

## Symptom

The model bench at fast_1p26V_m40C, with the set fitted to the schematic blocks there, ran the lock case at N = 16 and 20 over the eight counter phases. Three runs failed the check that the output lies within 100 ppm of N times the reference over the 100 reference cycles after the lock flag: 112.2 and 103.0 ppm at N = 16 (counter phases 2 and 3, band 52) and 105.9 ppm at N = 20 (phase 7, band 32). The same runs read 0 ppm 5 us later, and the other thirteen read 49.5 to 74.3 ppm.

## Cause

The lock detector declared lock after 32 reference cycles inside the narrow window, while the loop was still in the tail of its zero. At fast the fitted R1 C1 is 10.74 kOhm times 35.1 pF, 0.38 us, and 100 ppm moves the feedback edge by only 2 ps a cycle, so the phase stays inside the 1 ns window while the frequency is still off. The architecture (section Logic, and the lock budget of section Loop dynamics) asks for a quiet count long enough that the flag never rises before the 100 ppm point, and the logic had kept the first count of 32 cycles.

The failing runs were repeated with the fitted fast set and only the quiet count changed (model, Icarus, fixed step 0.25 ns):

| Quiet count (cycles) | Error after lock, N = 16 phase 2 (ppm) | N = 16 phase 3 | N = 20 phase 7 | Lock, N = 16 phase 2 (us) |
|---|---|---|---|---|
| 32 | 112.2 | 103.0 | 105.9 | 16.84 |
| 48 | 36.6 | 33.6 | 35.9 | 17.16 |
| 64 | 11.9 | 10.9 | 12.2 | 17.48 |

## Fix

The lock detector's quiet count (LOCK_CYCLES of `lock_detector`) is now 64 cycles, which fits the detector's 6-bit counter. It adds 0.64 us to every lock. A count of 96 would add 1.28 us and take the slow corner's lock time, 18.98 us in the clean-clone CI run of 09220d2, past the specification's 20 us. The lock detector's own testbench now checks one cycle short of the quiet count and the quiet count itself.

The model bench (signoff sim, commit cb64cc0, model fitted to schematic blocks) then gave model_case_failures = 0 at every corner. The largest error after lock was 12 ppm at fast, 18 ppm at typical and 52 ppm at slow, and the slowest lock 18.50, 18.40 and 19.62 us. The logic bench (signoff sim, commit d1ff9a1, whose logic and testbench cb64cc0 keeps) passed with failures = 0 in 31 cases.
