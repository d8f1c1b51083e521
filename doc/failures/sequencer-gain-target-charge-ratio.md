# Loop crossover under the sequencer's target

## Symptom

With the sequencer's gain constant at 86, which takes the pump at 0.74 of its DC current times the net width, the model bench's crossovers with the pump at its charge per pulse lay under those of the same cases with a pump that delivers exactly 0.74 of its DC current. The shortfall (crossover_from_target_min_pct to _max_pct) was -14.8 to -1.9 % at typical (-7.8 % on average), -10.6 to 1.7 % at slow (-3.6 %) and -18.8 to -5.3 % at fast (-12.8 %), and the lowest crossover was 1.590, 1.794 and 1.585 MHz. These are model figures from the model bench with the settled five-point grid on the schematic blocks (`signoff sim`, run folders k86_typ, k86_slow and k86_fast).

## Cause

Over the cases that the model bench evaluates (each N, the band nearest its target and both neighbours, the codes as counted, at the window's ends), the pump's charge per pulse pair came to 0.624 to 0.723 of its DC current at typical (0.672 on average), 0.656 to 0.748 at slow (0.700) and 0.592 to 0.696 at fast (0.642), from the pulse-pair fits of the model bench at commit 283b58a (run folders b_typ, b_slow and b_fast). The mean over the three corners is 0.671, not 0.74.

## Fix

The constant is now 95, which takes the pump at 0.67 of its DC current and keeps the product that sets the 2.2 MHz target. The highest code is 22 as counted at fast (N = 16) and 24 with a count of error at 125 C, against the DAC's 31. The same bench (run folders f3_typ, f3_slow and f3_fast) then reads -6.6 to 7.1 % at typical (1.2 % on average), -2.0 to 10.7 % at slow (5.8 %) and -11.0 to 3.4 % at fast (-4.5 %), so the three corners straddle the target, and the lowest crossover is 1.742, 1.932 and 1.752 MHz. The highest crossover rises to 2.887 MHz at slow, where the margin falls to 55.99 deg against the 55 deg floor. In the logic's directed test of a window spanning only 4 %, one of the eight start positions at N = 16 now asks for 38 units and ends in cal_fail on the code range, which the test admits, where none did with the constant at 86.
