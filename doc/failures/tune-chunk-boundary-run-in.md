# Tune bench chunk boundaries read low after their run-in

## Symptom

The tune bench ran its 64 bands in four transients side by side, each after the first started with a run-in of the two bands before its own. At fast_1p26V_m40C (schematic, `signoff sim` of commit 22f52fb, and of 6e3fba5 in four and in two transients) the three worst band overlaps were the pairs at the chunk boundaries, 15 and 16 (311.4 %), 47 and 48 (319.5 %) and 31 and 32 (330.8 %). With 6e3fba5's deck in two transients against four, bands 16 and 48 at the window's low end read 0.18 % and 0.10 % higher than after the run-in, the bands after them less, down to 0.02 % six bands on, and the overlaps of pairs 15 and 16 and of 47 and 48 rose by 34 and 29 points. Every other band read within 0.011 % at both window ends.

## Cause

The ring reads off its settled frequency for well over 100 ns after its deck starts, and a run-in of two bands puts the first band of a chunk only 72 ns after the start. In a deck at slow_1p14V_125C, band 16 at the low end read 0.012 % apart after a run-in of one and of two bands, but 0.10 % apart after two and after four. The nets were not probed here. The likely cause is the varactors' gate-bias nets, which the design review's fourth round found to recover from a control step with time constants of about 60 and over 100 ns, and which start from an operating point with the ring at rest.

## Fix

The tune bench runs its bands in two transients, which also fills both cores of the CI machine, so only the pair of bands 31 and 32 sits at a boundary. That pair still reads low (333.3 % at fast, against 455 and 480 % for the pairs either side), which is the pessimistic side of the overlap row. Removing it needs a run-in of more than six bands or a single transient for all bands, which doubles the bench's wall time on two cores. The fix planned for the slow tail after a control step (stiffer gate-bias nets) should shorten the start as well, after which the run-in is measured again.
