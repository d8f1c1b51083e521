# Loop crossover under the floor with the pump at its charge per pulse

Once the model bench fitted the pump by the charge of short pulse pairs instead of its DC current, the lowest crossover fell under the specification's 1.5 MHz at typical and slow. At typical it read 1.30 MHz with the codes as counted, 1.18 MHz with one count of error in each gain window and 1.13 MHz for a loop calibrated at -40 C and run at 125 C, against 1.75 MHz from the DC current. At slow the same figures were 1.31, 1.18 and 1.11 MHz against 1.71 MHz. These are model figures, from the model bench run by `signoff sim` on the schematic blocks at each corner (commit 77f25fb at typical, ddc76d0 at slow). The margin rose from 59 to 62 deg, because the crossover moved away from the poles at 41 and 90 MHz.

## Cause

The landed pump delivers 0.62 to 0.79 of its DC current in pulse pairs of 0.05 and 0.2 ns at typical and 0.65 to 0.80 at slow, because the current sources' common drain follows vp's kick (see the note on the pump's source node). The sequencer sets the code so that the DC current times the gain over N meets its target, so the loop gain falls by the charge ratio at every code, and the crossover falls with it. One count of error in each window takes about another 10 % off the lowest crossover at the present 128-cycle count (17 to 30 counts across the window), and the gain lost as the bank steps from -40 to 125 C another 4 to 6 %.

## Fix

The gain constant could not carry the ratio: at the 4 % window span that the varactor must give, a constant scaled by 1/0.72 asks for 46 to 47 units, past the DAC's 37 (logic testbench, code range case). The pump's unit current was raised instead. Its reference now has 18 segments in series, each exactly the R1 segment, in place of 24 with three in parallel (73/3), so the DC current times R1 is (6 + g) vdd/9, and at the charge ratio of about 0.74 the loop sees the (6 + g) 6/73 vdd that the sequencer's constant takes. The codes are unchanged. The gain counts now read the prescaler's state in 64-cycle windows, so one count is 0.78 MHz and the count error is a few percent. With both, the model bench (schematic blocks, `signoff sim` on commit e605242 at typical and slow, d8bb173 at fast) reads a lowest crossover of 1.693, 1.613 and 1.672 MHz and a highest of 2.169, 2.300 and 2.063 MHz at typ, slow and fast over the charge, count-error and temperature families, with margins of 61.3, 60.2 and 61.1 deg. The pump's charge ratio itself stays missed (0.545 at typical with the larger current).
