# Mismatch samples with no operating point

In the quad bench at the typical corner, some mismatch samples stopped before the transient with gmin stepping and source stepping both failed and every node voltage at nan, vctrl and vdd included. With the combiner and swing amplifier of the second attempt, samples 4 and 7 failed this way, and with the first-cut devices sample 2 did too.

The same deck of sample 2 converged once the dividers and prescalers were taken out, and it failed with the ring's initial condition removed as well, so the ring's start pattern is not the cause. The TSPC flip-flops have nodes that float in either clock state, and the 1 Gohm rshunt that was meant to define them was too weak to keep the stepping away from a point where a device evaluation gave nan. A start with uic was not used, because the bias cell needs about 150 ns to start from zero at the slow corner.

The oscillator deck's rshunt is now 10 Mohm. A 100 Mohm rshunt cured sample 2 but not samples 4 and 7. At 10 Mohm the operating point of all 20 samples converged in a 0.2 ns transient of the full deck, and two later 20-sample quad runs converged in every sample. The added 0.1 uS on each node is far below the conductance of any node that carries a signal, and it discharges a TSPC storage node with a time constant of tens of nanoseconds, against a clock period near 1 ns.
