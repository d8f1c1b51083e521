# Model bench stops at fast on the flat-tail oscillator

## Symptom

In the clean-clone CI run of 09220d2 the model bench at fast_1p26V_m40C stopped with "model case band_edge: figure edge_temperature is not a number". Before that, three of its lock cases read the output off N times the reference, and its drift case saw no band step over the ramp. At typical and slow the same bench met every row.

## Cause

With the tails on the rsil bias the fast corner's oscillator is nearly flat in temperature and no longer monotonic: band 41 at mid-window reads 0.899, 0.887 and 0.927 GHz at -40, 25 and 125 C (temp_coefficient_ppm 51.6, temp_coefficient2_ppm 3.98). The band_edge case solves the fitted curve for the temperature at which the band reaches the window's edge, and that has no real solution here. The drift case expects at least one band step over -40 to 125 C, which the old oscillator's 2500 ppm/K always gave.

## Fix

The band_edge case now searches every pair of adjacent bands for a temperature inside -40 to 125 C at which the target lies halfway between them at the centre tap, on both roots of the quadratic temperature factor, and takes the one nearest 25 C. Where the old solution existed it is the same one (the typical placeholder set still gives band 37 at 24.93 C and 16.02 us at N = 16). When no temperature in the range puts the target at an edge, the case prints edge_found = 0 and a note and does not lock, and the model bench counts such runs as band_edge_without_edge and leaves them out of lock_us. They are neither a pass nor a failure.

The drift case now starts the ramp at the end of the range from which the fitted temperature factor moves furthest (the other end of a monotonic oscillator's range gives the same excursion, and -40 C is kept), locks with the target at the centre tap of the band nearest 1.0 GHz there, and runs to the other end and back at 1 C/us. A flat or non-monotonic oscillator then still pushes vctrl through a window end. At fast the fit gives a factor whose minimum lies near 18 C, so the ramp starts at 125 C and the oscillator moves by 4.5 % on its way down, against a window about 6.5 % wide in the bands near 1.0 GHz. The case prints drift_start_temperature, drift_excursion_pct and drift_band_steps.

The three lock cases that read the output off N times the reference had a cause of their own (see the note on the lock flag before the loop has settled at the fast corner).

The model bench (signoff sim, commit cb64cc0, model fitted to schematic blocks) then gave every figure at the three corners. At fast_1p26V_m40C the edge temperatures were 64.6 C at N = 16 and 64.1 C at N = 20, no band_edge run went without an edge, and the drift case started at 125 C and gave one band step, 0 slips, no loss and a return within 0.5 % after 0.059 us. Typical and slow also start at 125 C (their fitted factors have their minimum near 0 C and -15 C) and gave 2 and 3 band steps. The figures of every corner are in the fitting document, section Results.
