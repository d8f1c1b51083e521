# Oscillator grid split into two decks

## Symptom

The model bench at typ_1p20V_25C ran its oscillator grid as two decks side by side, bands 0 and 21 in one and bands 42 and 63 in the other, each with the two lead-in segments of the single deck. Bands 0 and 21 read exactly as before. Band 42 read 0.76448 GHz at mid-window against 0.76478 GHz and band 63 0.59518 against 0.59521 GHz. The bank fit moved a sequencer count, and with it the pump codes, so bandwidth_mhz became 1.8429 and 2.4842 (1.7574 and 2.5228 from the single deck), phase_margin_deg 59.644 (59.426), lock_us 17.499 (17.779), jitter_ps 3.1775 (3.1943), and five model cases failed their checks where none had.

## Cause

A reading depends on the segments before it. In the single deck band 42 is read after more than 100 ns of running, in the split deck after 34 ns from the ring's start, and the ring is still drifting by a few hundred ppm then. The sequencer's counts are floored, so a change of that size can move a count by one and the pump code with it, and the bandwidth figures follow the code.

## Fix

The grid stays one deck, started beside the pump, comparator, filter and PFD runs. The model bench's wall time is then set by the grid and the noise budget's two ring runs that follow it.
