# Drawn core 40 % slower than its schematic

## Symptom

The first extracted oscillator core reached 0.810, 0.728 and 1.034 GHz in band 0 at the window's high end (typ, slow, fast) against 1.375, 1.199 and 1.745 GHz for the schematic with its estimated wire loads, so core_fmax is missed at typ and slow and band 63 falls to 0.268 to 0.458 GHz. Each ring node carries 64 to 77 fF of extracted wiring, against the 7 fF that the schematic estimates.

## Cause

Fixed capacitance that the schematic never saw. The bank's Metal5 bottom plates, whose size is set by the MIM enclosure, sit on the node through the keepers whenever a bit is off (about 17 fF in the bank tile alone), the varactors' gate nets add 6 to 8 fF of bottom plate to vss each, and the ring-node bus and its stubs run across four to six slices. At about 0.27 of band 0's node capacitance in wiring alone, the loss is past what tail current can recover without pushing band 63 over 0.76 GHz at the fast corner.

## Fix

Not done yet. The fixed capacitance is to be cut (bank bottom plates and keepers, varactor gate nets, a shorter bus), the bank's capacitors scaled by the remaining factor, and the plan re-centred with the tail current, with the core bench rerun at each step.
