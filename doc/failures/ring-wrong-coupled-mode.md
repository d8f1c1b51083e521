# Coupled rings settle at 210 deg or latch

With strong coupling pmos devices (as wide as the input pair) and a tail deep in triode, a start that kicked only ring a settled with ring b 210 deg behind ring a. In that mode each coupling pair fights its input pair, and the rings ran near 0.2 GHz instead of 1.7 GHz. The coupling pair and the cross-coupled load were made weaker than the tail current, and the 210 deg oscillation no longer appears.

The rings still had a static latched state, and the DC operating point or a start from the 210 deg pattern could land in it, so the testbenches started every transient from a 12-phase .ic. That weaker coupling was not enough either: at 360 uA of full drive against 390 uA of tail, a start from the 210 deg pattern still ended in a slow 210 deg oscillation or a latch. The stage now has a symmetric load and a 3 um coupling pair, described under the latched state, and the testbenches no longer need the .ic.
