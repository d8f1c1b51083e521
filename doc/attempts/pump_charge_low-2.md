# pump_charge_low, attempt 2

Attempt 1 was extended in three steps. A keep-alive current of one unit (a source at vgp, a sink at vgn) was added at each cascode's source, so that an idle cascode stays on and its source node settles within about a nanosecond. The reference got a cascode at the main cascodes' density at 21 units, so that it runs at the sources' drain voltage. The steering pair was then narrowed from 48 to 16 um (PMOS) and from 24 to 8 um (NMOS), to cut the charge that its gates couple into nup at each edge.

The pump bench's decks were run by hand at typ_1p20V_25C (schematic), one code and level at a time. The first two result columns come from the bench before it added the charge that the pump's own vp capacitance holds at the end of each window, which reads 0.03 to 0.05 low on these pumps. The last column is from the final bench.

| Units | Level (vdd) | Keep-alive and reference cascode | Narrow switches | Narrow switches, final bench | DC up current (uA) |
|---|---|---|---|---|---|
| 6 | 0.3 | | | 0.77 to 0.94 | 49.9 |
| 6 | 0.5 | 0.43 to 0.93 | 0.74 to 0.89 | 0.76 to 0.96 | 49.9 |
| 37 | 0.5 | 0.78 to 0.88 | 0.78 to 0.89 | 0.83 to 0.92 | 283.8 |
| 37 | 0.7 | 0.75 to 0.85 | 0.66 to 0.85 | 0.69 to 0.88 | 279.7 |

The offset charge fell from about 6 fC with the wide switches to 0.4 to 1.8 fC with the narrow ones. On the final bench the landed pump gives 0.61 to 0.64 at 6 units and 0.64 to 0.72 at 37 units, both at 0.5 vdd.

With the wide switches the waveforms showed the loss at the switch edges. The idle cascode's source node sits lower than the conducting one, and the switch gates kick it further, so nup dips by about 60 mV at turn-on and recovers over about a nanosecond through the cascode's transconductance. The current into vp therefore ramped up over the first nanosecond of the pulse (8, 16, 23 and 28 uA at 0.2, 0.4, 0.6 and 0.8 ns at 6 units), and the part of the recovery that falls after the pulse goes to idle. A 4 pF capacitor on nup and on ndn, tried on the narrow-switch pump at the same bench stage, gave 0.74 to 0.90 at 6 units and 0.71 to 0.81 at 37 units (0.5 vdd), so slowing the recovery does not help. The narrower switches drop more, so the DC current at 37 units fell to 283.8 uA, 6.5 % under the landed pump, which moves icp times R1 away from 6/73 of vdd. At 37 units a 1 ns pulse also kicks vp by about 0.29 V up and 0.35 V down (landed pump, typical), which takes the up side out of saturation above the window's centre.

This pump was not kept, because it misses the row and changes the DC current per code. Best figure on the final bench: 0.69 at 37 units and 0.7 vdd, 0.76 at 6 units and 0.5 vdd (typical).
