# Coupled rings hold a static latched state

The first stage had only a cross-coupled pmos pair and the coupling pair as its load. Either pair alone could supply about the whole tail current at full gate drive (the 9 um cross pair about 530 uA and the 6 um coupling pair about 360 uA at 0.3 V from vdd, against 390 uA of tail). In a stage whose input said the opposite of its output, the high node was held up by the two pairs against the full tail current, and the low node had no pull-down at all and stayed low on leakage, which kept the cross pair on. The twelve nodes found several such states, each stable in a transient. From the balanced DC point the outcome depended on the first disturbance: a 1 uA, 100 ps kick or the band buffers switching could end in a latch as easily as in the 30 deg oscillation. Starts from the 210 deg pattern ended in a latch or in a slow oscillation (under 0.1 GHz) with ring b 210 deg behind.

The stage now has a symmetric load. A diode-connected pmos on each output is as strong as the cross-coupled pmos (4 um each), so the load's net conductance stays positive and a node that no input pulls down is lifted to about vdd minus a threshold, which turns the opposite cross device off. The coupling pair was cut to 3 um so that it carries about half the tail at full drive and can no longer hold a stage against its input. The input pair was made 36/0.4 um, which restores the fixed node capacitance that the lighter latch lost and keeps the band ratio near 2.8 (with 0.26 um the ratio rose to 3.4 and the step at band 0 to 3.7 %). Starts from each latched state, from random rail patterns and from the 210 deg pattern now all end in the 30 deg mode at band 0 and band 63, at both ends of the window and at the three corners.

A noiseless run of the symmetric circuit still rests on its balanced point, because nothing breaks the symmetry. That point is unstable, so the testbenches apply a 1 uA, 100 ps kick into one node.
