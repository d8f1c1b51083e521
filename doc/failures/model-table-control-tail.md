# Model's oscillator table read the tail of each control step

## Symptom

The model bench's oscillator grid stepped vctrl through 0.3, 0.5 and 0.7 of vdd every 14 ns in each of bands 0, 21, 42 and 63, straight after each band change. Against the band nearest 0.9 GHz held at each control voltage from its operating point for 60 ns, the table's local gains (slopes of the parabola through the three points) were 11.9 % low at typical (band 18, 120 against 137 MHz/V at 0.3 of vdd), 20.6 % low at slow (band 10, 137 against 173 MHz/V) and 8.0 % low at fast (band 41, 90 against 98 MHz/V). These are schematic figures, from the grid decks of the model bench at commit 283b58a (`signoff sim`, run folders b_typ, b_slow and b_fast) against the held decks of the bench below (run folders f3_typ, f3_slow and f3_fast). At slow and fast, decks held for 200 ns read the same gains within 1.5 %.

## Cause

A vctrl step kicks the varactors' gate-bias nets through the varactor channels, and they recover over 60 to more than 100 ns (Anitri architecture, Oscillator gain), so each reading 4.5 to 14 ns after a step carried part of the step before it. Held from its operating point, the ring still creeps by 0.1 to 0.3 % over its first 200 ns (0.27, 0.24 and 0.17 % at 0.3, 0.5 and 0.7 of vdd at fast, band 41), but nearly alike at every control voltage, so the creep barely moves a gain.

## Fix

The grid is now five decks, one at each of 0.3, 0.4, 0.5, 0.6 and 0.7 of vdd, each holding vctrl from its operating point and stepping only the bank. Three decks hold the band nearest 0.9 GHz at 0.3, 0.5 and 0.7 of vdd for 60 ns, and the bench prints the table's local gains against theirs. The largest difference (table_gain_error_pct) is now 2.85 at typical, 2.42 at slow and 1.94 at fast. The oscillator's control load is read on the upward steps that follow the 0.3 and 0.5 holds in that band (0.437 pF at fast).

The five points show a gain dip between 0.4 and 0.5 of vdd in every band, which the held decks confirm (113, 93, 114 and 113 MHz/V over the four steps in band 41 at fast). One polynomial through the five points swung between them and put the gain at the window's high end about 20 % under that of its last two points (band 21 at fast, 145 against 189 MHz/V), which with the gain constant at 86 set the lowest crossover at fast to 1.363 MHz. Each term of the bank fit now follows the parabola through the three nearest measured voltages.
