# Coupled rings settle at 210 deg or latch

With strong coupling pmos devices (as wide as the input pair) and a tail deep in triode, a start that kicked only ring a settled with ring b 210 deg behind ring a. In that mode each coupling pair fights its input pair, and the rings ran near 0.2 GHz instead of 1.7 GHz. The coupling pair and the cross-coupled load were made weaker than the tail current, and the 210 deg oscillation no longer appears.

The rings still have a static latched state. The DC operating point without an initial condition lands in it (ph000 near 0 V, ph030 near vdd), and a start from the 210 deg pattern falls into it too, at band 0 and band 63 at the typical corner. Every transient of ring_core therefore starts from the 12-phase .ic given in the ring benches, and the benches print the lag of ring b (expected 30 deg) at the first and last band. This is not fixed: the next revision must remove the latched state (a weaker cross-coupled load or a start-up kick) before the rings are drawn.
