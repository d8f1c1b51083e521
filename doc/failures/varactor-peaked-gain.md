# Centred varactor gives a peaked gain

The single varactor with its gate biased at 7/8 vdd put its C-V step in the middle of the window, but the step is narrow. The varactor bench (schematic, band nearest 1.0 GHz) read local gains of 113, 217, 258, 213 and 142 MHz/V at 0.3, 0.4, 0.5, 0.6 and 0.7 vdd at typical (band 23, ratio 2.28) and 142, 216, 239, 197 and 125 MHz/V at slow (band 22, ratio 1.90), against the limit of 1.5 to 1. The gain falls off as a bell of about 0.2 V standard deviation on either side of its peak, so a single step cannot cover the 0.48 V window.

Each varactor is now split in two, with channels on vctrl and gates biased from two taps. The low half's gate sits at 5/8 vdd and the high half's at vdd, filtered through one ladder segment and a MIM capacitor, which puts their steps about 0.45 V apart, near the window's two ends. The high half's step lies wholly inside the window and the low half's partly below it, so the low half is made wider (3.5 um against 2.5 um, 6 um in all as before). The same bench then reads a ratio of 1.23 at typical (band 28), 1.24 at slow (band 26) and 1.25 at fast (band 35). A split into equal halves gave 1.28, 1.13 and 1.32 in a run without the damping described below.

In the band nearest 0.8 GHz, a short run outside the committed benches read 1.40 at slow (band 41, 111 MHz/V at the window's low end against 79 to 88 elsewhere) and 1.26 at fast (band 55). The wider low half that flattens the 1.0 GHz band at typical and fast is what lifts the low end there, so the split between the halves is a compromise.

The gain in the window's middle falls from about 250 to about 150 MHz/V, because each half reaches only its own shoulder there. The varactor swing over the window is still more than 2 band steps at every corner.

The bench's first band probe (bands 8, 16, 24 and 32) stopped at the fast corner with "timestep too small" at a band step, on the internal node of a MIM capacitor, and the probe of bands 12, 20, 28 and 36 did the same with the planted fault applied, at a step that switches one bit. The node sits behind the capacitor's 55 mOhm series resistance and is stiff, and the trapezoidal rule lets it ring. The bench now runs with xmu at 0.4, which damps that ringing, and the same deck then finished. The tune, quad and loop benches still run at the default of 0.5, and with the split varactor (twice as many MIM capacitors on the ring nodes) they may meet the same abort.
