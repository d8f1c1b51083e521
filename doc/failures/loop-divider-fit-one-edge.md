# Divider fit held one edge at a crossing

## Symptom

At the crossing of the slow corner with -40 C and 1.14 V the loop bench stopped with "fewer than two divider edges" before any loop run, so none of its rows had a value there.

## Cause

The divider fit ran the feedback divider for 46 ns and read its edges after 20 ns, which skips the count that the divider makes from its operating point (its first two edges come ten cycles apart). A 46 ns run holds two edges after 20 ns only when the first of them comes before 26 ns, so the fit depended on the divider's start phase. At slow on 22f52fb the edges came at 2.4, 12.4, 24.4 and 44.4 ns, 1.6 ns inside that margin, and at the same crossing on a459e2d at the same times to 0.02 ns, so the stop came on an earlier state of the cells, and this commit does not reproduce it.

## Fix

The run lasts three feedback periods after 20 ns and 1 ns more (81 ns), which holds three edges at any start phase, and the fit fails with fewer than three. Its largest step went from 10 to 20 ps, which is 50 steps a cycle at 1.0 GHz, so the longer run costs 41 CPU seconds at slow against 34. A unit test puts the first edge 50 ps before and 50 ps after the 20 ns cut and checks that the old 46 ns run fails in the first case.
