# Model bench stops at fast on the flat-tail oscillator

## Symptom

In the clean-clone CI run of 09220d2 the model bench at fast_1p26V_m40C stopped with "model case band_edge: figure edge_temperature is not a number". Before that, three of its lock cases read the output off N times the reference, and its drift case saw no band step over the ramp. At typical and slow the same bench met every row.

## Cause

With the tails on the rsil bias the fast corner's oscillator is nearly flat in temperature and no longer monotonic: band 41 at mid-window reads 0.899, 0.887 and 0.927 GHz at -40, 25 and 125 C (temp_coefficient_ppm 51.6, temp_coefficient2_ppm 3.98). The band_edge case solves the fitted curve for the temperature at which the band reaches the window's edge, and that has no real solution here. The drift case expects at least one band step over -40 to 125 C, which the old oscillator's 2500 ppm/K always gave.

## Fix

Not made. The model's refit to the repaired blocks must handle a temperature fit without a band edge inside the range (the case then has nothing to find and must say so), and the lock cases at fast must be traced on the new fit. The seven model rows stand on the pending list until then.
