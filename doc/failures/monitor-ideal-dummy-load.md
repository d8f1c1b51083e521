# Monitor deck with an ideal capacitor for a block

## Symptom

To cut the monitor bench's CPU time, the dummy first divider stage on ph90 was replaced by an ideal 11.5 fF capacitor, its measured input capacitance. The counts did not change and the bench ran in about 6 CPU minutes a corner, but the deck then held a load that is not a device of the kit in place of a block of the IP.

## Cause

The dummy stage's flip-flop takes about as much simulation time as the rest of the deck, and no cut of it to kit transistors alone (as the output buffer's first inverter) was tried.

## Fix

The whole div23_tspc is back in the deck. At typ_1p20V_25C the counts and flags are unchanged (128, 130, 126 and 160, 164, 157), and the bench takes 11.25 CPU minutes a corner, over its budget of about 5. A first-stage cut of the divider cell, as the tune bench makes of its prescalers, is the next place to save that time.
