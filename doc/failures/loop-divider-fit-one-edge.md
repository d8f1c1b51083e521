# Divider fit held one edge at a crossing

## Symptom

At the crossing of the slow corner with -40 C and 1.14 V the loop bench stopped with "fewer than two divider edges" before any loop run, so none of its rows had a value there.

## Cause

The divider fit ran the feedback divider for 46 ns and read its edges after 20 ns, which skips the count that the divider makes from its operating point (at slow its first edges came at 2.4 and 12.4 ns, ten cycles apart). A 46 ns run holds two edges after 20 ns only when the first comes before 26 ns. The divider's start phase depends on its operating point, and at that crossing the first edge after 20 ns came late enough that the second fell after the run's end.

## Fix

The run lasts three feedback periods after 20 ns and 1 ns more (81 ns), which holds three edges at any start phase, and the fit fails with fewer than three. Its largest step went from 10 to 20 ps, which is 50 steps a cycle at 1.0 GHz, so the longer run costs 41 CPU seconds at slow against 34. A unit test puts the first edge 50 ps before and 50 ps after the 20 ns cut and checks that the old 46 ns run fails in the first case.
