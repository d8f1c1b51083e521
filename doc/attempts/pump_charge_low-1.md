# pump_charge_low, attempt 1

The steering pair was kept at the sources' common drain (nup), and each branch got its own cascode between the switch and its output (PMOS 96/0.3 um to vp and to idle, NMOS 48/0.3 um on the down side). The cascode gates were biased from one unit through a diode each (PMOS 1/0.6 um, NMOS 0.5/1 um), so that the sources keep about 0.15 V of drain voltage at 37 units. The idea was that vp's kick reaches nup only divided by the cascode's gain, so the 0.28 pF of source drains keeps almost none of the pulse.

The pump bench's decks were run by hand at typ_1p20V_25C on a netlist with this pump (schematic), one code and level at a time. The bench did not yet add the charge that the pump's own vp capacitance holds at the end of each window, which reads 0.03 to 0.05 low on these pumps, and this pump was not kept to be run again.

| Units | Level (vdd) | Charge ratio over the six widths | Offset charge (fC) | DC up current (uA) |
|---|---|---|---|---|
| 6 | 0.3 | 0.49 to 0.79 | 12.1 | 47.5 |
| 6 | 0.5 | 0.39 to 0.77 | 11.8 | 47.5 |
| 37 | 0.5 | 0.78 to 0.87 | 8.3 | 279.1 |
| 37 | 0.7 | 0.67 to 0.83 | 8.3 | 276.9 |

The landed pump gives 49.5 and 303.5 uA at 0.5 vdd. The ratio got worse at 6 units. When a branch is switched off, the node between its switch and its cascode decays in weak inversion and returns its charge to vp over more than 10 ns (2 uA still flowed 9 ns after a 1 ns pulse), and the next turn-on borrows it back from the pulse. The sources also lost 8 % of their current at 37 units, because their drain voltage fell from about 0.6 V to 0.14 V while the reference stayed at 0.6 V. Best figure: 0.39 at 6 units and 0.5 vdd (typical), against 0.56 for the landed pump on the same bench.
