# Loop crossover under the sequencer's target

## Symptom

With the sequencer's gain constant at 86, which takes the pump at 0.74 of its DC current times the net width, the model bench's crossovers with the pump at its charge per pulse lay under those of the same cases with a pump that delivers exactly 0.74 of its DC current. At fast the shortfall was 5.3 to 18.6 %, 12.8 % on average (crossover_from_target_min_pct and _max_pct, model bench on the schematic blocks with the settled grid, run folder m4_fast).

## Cause

Over the cases that the model bench evaluates (each N, the band nearest its target and both neighbours, the codes as counted, at the window's ends), the pump's charge per pulse pair came to 0.624 to 0.723 of its DC current at typical (0.672 on average), 0.656 to 0.748 at slow (0.700) and 0.592 to 0.696 at fast (0.642), from the pulse-pair fits of the model bench at commit 283b58a (run folders b_typ, b_slow and b_fast). The mean over the three corners is 0.671, not 0.74.

## Fix

The constant is now 95, which takes the pump at 0.67 of its DC current and keeps the product that sets the 2.2 MHz target. The DAC's top stays free: the highest code as counted is 24 at fast (N = 16), against 31. The model bench now prints the shortfall against a pump at the constant's ratio, and it reads -6.6 to 7.1 % at typical (1.2 % on average), -2.0 to 10.7 % at slow (5.8 %) and -11.0 to 3.4 % at fast (-4.5 %), so the three corners straddle the target.
