# Loop crossover under the floor with the pump at its charge per pulse

Once the model bench fitted the pump by the charge of short pulse pairs instead of its DC current, the lowest crossover fell under the specification's 1.5 MHz at typical and slow. At typical it read 1.30 MHz with the codes as counted, 1.18 MHz with one count of error in each gain window and 1.13 MHz for a loop calibrated at -40 C and run at 125 C, against 1.75 MHz from the DC current. At slow the same figures were 1.31, 1.18 and 1.11 MHz against 1.71 MHz. These are model figures, from the model bench run by `signoff sim` on the schematic blocks at each corner (commit 77f25fb at typical, ddc76d0 at slow). The margin rose from 59 to 62 deg, because the crossover moved away from the poles at 41 and 90 MHz.

## Cause

The landed pump delivers 0.62 to 0.79 of its DC current in pulse pairs of 0.05 and 0.2 ns at typical and 0.65 to 0.80 at slow, because the current sources' common drain follows vp's kick (see the note on the pump's source node). The sequencer sets the code so that the DC current times the gain over N meets its target, so the loop gain falls by the charge ratio at every code, and the crossover falls with it. One count of error in each window takes about another 10 % off the lowest crossover at the present 128-cycle count (17 to 30 counts across the window), and the gain lost as the bank steps from -40 to 125 C another 4 to 6 %.

## Fix

Not fixed. The pump's charge ratio must reach 0.97 to 1.03 (the row pump_charge_low, see its attempt records), or the sequencer's gain constant must carry the ratio. Scaling the constant by about 1/0.7 would bring the crossover as counted back near 1.75 MHz but would not narrow the spread of 0.62 to 0.80 over code and vp, which on its own spans about 1.3 to 1. A finer gain count removes most of the count error.
