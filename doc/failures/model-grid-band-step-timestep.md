# Model grid stopped at a band step

## Symptom

The model bench's grid deck at 0.5 of vdd, which holds vctrl from its operating point and steps the bank through bands 0, 21, 42 and 63 in 14 ns segments, stopped at fast_1p26V_m40C with "timestep too small" at 34 ns, the step from band 21 to band 42, on the internal node of a varactor's MIM capacitor (xvb1.xcbl.1). The bench then failed at that corner (`signoff sim` of the model bench, schematic, run folder m2_fast).

## Cause

The node sits behind the capacitor's 55 mOhm series resistance and is stiff, and with the bank bits switched in 50 ps the trapezoidal rule lets it ring (see the failure note on the centred varactor's peaked gain). The old grid made the same band steps, at other times, and finished by chance.

## Fix

The grid's bank bits now switch in 0.5 ns, and the same deck finished. At 0.3 of vdd, where both edges ran, the slower edges moved the four readings by 0.033 % at most. xmu at 0.4, which the varactor bench uses, also let the deck finish, but it raised every reading of the grid by 0.26 to 0.60 % (band 0 at 0.3 of vdd 1.57696 against 1.58641 GHz), so the model bench keeps the default.
