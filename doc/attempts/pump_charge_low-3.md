# pump_charge_low, attempt 3

The steering pair itself was made the cascode. Each switch runs in saturation, with its gate driven between vdd (off) and a bias rail (on) by its own inverter, so the sources' common drain (nup) sits one gate-source voltage above the rail whichever branch conducts, and the drain of the switch to vp is vp itself. No node follows vp during a pulse and hands its charge to idle afterwards. The down side is the mirror image (ndn, NMOS switches, rail vcasn). An amplifier on each side holds nup at a fixed offset above a copy of vp (idle, or a buffer of vp) and ndn at the same offset below it, by moving the rail, which carries a cap_cmim of 1.35 to 5.4 pF. The offset is a unit current through rppd segments of the reference's size, so it is a fraction of vdd like the unit current times R1.

The pump was written as a SPICE subcircuit with the landed cell's ports, put in place of the cell in the pump bench's netlist, and run on the pump bench's decks at typ_1p20V_25C (schematic, base commit 768b1cb), usually at 0.5 vdd only. The variants were not drawn in xschem.

| Variant | Switches (up, down) | Offset | Rail amplifier | Units, level (vdd) | Charge ratio | DC up, down current (uA) |
|---|---|---|---|---|---|---|
| 1 | 64/0.18, 32/0.18 um | 0.15 V above and below idle | output mirrors 1 to 1, 1.35 pF | 6, 0.5 | 0.87 to 1.26 | 49.2, 48.3 |
| | | | | 37, 0.5 | 0.75 to 1.01 | 303.5, 304.0 |
| 2 | as 1 | as 1 | output mirrors 8 to 1, 5.4 pF | 6, 0.5 | 0.93 to 1.56 | 49.4, 47.0 |
| | | | | 37, 0.5 | 0.66 to 0.84 | 303.5, 303.9 |
| 3 | 32/0.13, 16/0.13 um | as 1 | as 2 | 6, 0.5 | 0.87 to 0.94 | 49.4, 47.0 |
| | | | | 37, 0.5 | 0.68 to 0.81 | 302.7, 297.6 |
| 5 | 48/0.13, 24/0.13 um | 0.20 V above and below a buffered copy of vp | as 2 | 6, 0.3 | 0.06 to 1.29 | 49.7, 22.2 |
| | | | | 6, 0.5 | 0.96 to 1.30 | 49.1, 48.3 |
| | | | | 6, 0.7 | 0.86 to 1.19 | 48.2, 48.6 |
| | | | | 37, 0.3 | -2.3 to 17.3 | 304.7, 122.8 |
| | | | | 37, 0.5 | 0.76 to 0.90 | 302.4, 297.5 |
| | | | | 37, 0.7 | 0.65 to 0.79 | 296.7, 297.1 |
| 6 | as 5 | as 5 | single input pair | 6, 0.5 | 0.95 to 1.51 | 49.2, 47.9 |
| 7 | as 5 | rails set open loop, 0.40 V under and 0.37 V over a buffered copy of vp | unity buffers, output mirrors 8 to 1 | 6, 0.5 | 0.95 to 1.07 | 49.2, 45.3 |
| | | | | 37, 0.5 | 0.81 to 0.95 | 300.3, 266.7 |
| | | | | all six | -1.22 to 4.97 | 48.0 to 304.2, 44.1 to 266.7 |
| 8 | 48/0.13, 48/0.13 um | as 7, the down rail 0.12 V higher | as 7 | all six | -0.66 to 3.55 | 47.9 to 304.2, 44.6 to 285.7 |

On the same bench and corner the landed pump gives 0.60 to 0.64 at 6 units and 0.64 to 0.73 at 37 units (0.5 vdd), 0.59 to 0.70 at 37 units and 0.7 vdd, and DC currents of 49.5 and 303.5 uA up, 49.8 and 300.8 uA down at 0.5 vdd (pump bench, typ_1p20V_25C, commit 768b1cb). Variant 4 was variant 5 with the offsets taken from idle, whose level the bench's DC fixture pulls down with the idle side's full current, so its DC down current at 37 units read 7 % low.

At 0.5 vdd the saturated switches removed most of the loss at 6 units, and the 1 ns pulses came within 0.95 to 1.03 in variants 5 and 6, but three effects kept the pump from landing.

- The short pulses at 6 units read high, up to 1.30 (variant 5) and 1.51 (variant 6), so the pump would miss pump_charge_high, which the landed pump meets. Every switch edge moves the rail by the switch's gate charge over the rail capacitance (about 13 mV by estimate with 48 um switches on 5.4 pF), nup and ndn follow it, and at 6 units they settle through the switch's transconductance over about 0.3 ns. The part that has not settled when the next edge comes depends on the pulse's width, and against the 2.5 fC of a 50 ps pulse at 6 units it does not cancel against the zero-width pair.
- The rails drift while the pump switches. The drivers put the gates' charge into the rail at every edge (an estimated 6 uA on average at the bench's 12 ns period), which the 1 to 1 amplifier of variant 1 could not carry off, so vcasp rose from 0.25 to 0.33 V over 100 ns and nup with it. With the stronger amplifiers the rails held, but in variants 5 and 6 the amplifier core that the pump uses for a3 left nup and ndn 70 to 100 mV short of their targets, so the switches' headroom was not what was set.
- An offset large enough for the 37-unit kicks takes the sources' or the sinks' headroom at the window's ends. With 0.20 V, ndn sat at 0.16 V at 0.3 vdd and the down current fell to 22 uA at 6 units. With 0.15 V (variants 1 to 3) the 37-unit ratio at 0.5 vdd was 0.66 to 1.01 and fell with the pulse's width, as the kick takes the switch to vp out of saturation.

Variants 7 and 8 set each rail open loop, at a fixed number of rppd segments from a buffered copy of vp, through a unity buffer of the a3 type, so that nup and ndn sit one switch gate-source voltage from the rail and the switches' headroom grows with the code. This gave the best spread at 0.5 vdd (0.95 to 1.07 at 6 units, 0.81 to 0.95 at 37 units), but the buffers lagged their inputs by 76 mV (vcasp, input near 0.24 V) and 117 mV (vcasn, input near 0.94 V), and ndn sat at 0.24 V at 37 units. The sinks (6/2 um a unit) need about 0.3 V at 37 units (see the compliance sweep below), so the down current fell to 266.7 uA. Variant 7 lost its balance at the window's ends. Raising the down rail in variant 8 starved the 6-unit switch instead, and at 0.3 vdd both variants left offset charges of 16 to 107 fC a pair, so vp drifted through the run and the ratios there mean little. Variant 7 also took 2.52 CPU minutes for the bench at typical, against 1.75 for the landed pump. The sinks' headroom, not the switch, limits the down side at the window's low end.

No variant is better than the landed pump at every level, and the DC down current at 6 units moved by 2.7 to 9.1 % in every variant, so the landed pump is kept. Best figures at typ_1p20V_25C and 0.5 vdd: 0.95 to 1.07 at 6 units and 0.81 to 0.95 at 37 units (variant 7), against 0.60 to 0.64 and 0.64 to 0.73 for the landed pump, with the down current 9 to 11 % low.

## Compliance of the kick

For a pulse much shorter than R1 C2, the kick on vp is the pulse's charge over the capacitance on vp, and the charge is the code's units times (6/73) vdd / R1 times the width. The kick in volts is therefore the units times (6/73) vdd times the width over R1 C2, whatever the impedance level of the filter, and only a longer R1 C2 (a lower pole) or a smaller unit fraction of vdd can shrink it. The table gives the peak kick of an ideal pump, delivering the full current for the net width, into the filter with C2, the loads on vp (0.11 pF) and vctrl (0.40 pF), from `tools/pump_kick.py` (model). The landed pump delivers less charge, so its measured kick at 37 units and 1 ns was about 0.3 V.

| C2 (pF) | Units | 0.05 ns | 0.2 ns | 1 ns |
|---|---|---|---|---|
| 0.32 | 6 | 6 mV | 20 mV | 71 mV |
| 0.32 | 37 | 35 mV | 126 mV | 440 mV |
| 0.48 | 37 | 26 mV | 95 mV | 361 mV |
| 0.64 | 37 | 20 mV | 76 mV | 305 mV |

These are at 1.20 V. At 1.14 V they are 5 % lower.

The landed pump's DC current was swept against vp with its up side on and with its down side on (the a2 loop's output held at its settled level, as it is through a pulse), at 6 and 37 units, at typ_1p20V_25C and at 1.14 V, -40 and 125 C (schematic, pump bench's fixtures, commit 768b1cb). The table gives the current at the peak of the model's kick over the current at the level. A point is out of compliance when that falls under 0.97.

| Supply, temperature | Units | Net width (ns) | up at 0.3 | up at 0.5 | up at 0.7 | down at 0.3 | down at 0.5 | down at 0.7 |
|---|---|---|---|---|---|---|---|---|
| 1.20 V, 25 C | 6 | 1 | 1.00 | 0.99 | 0.99 | 0.97 | 0.98 | 1.00 |
| 1.20 V, 25 C | 37 | 0.2 | 1.00 | 0.99 | 0.98 | 0.95 | 0.97 | 1.00 |
| 1.20 V, 25 C | 37 | 1 | 0.98 | 0.92 | beyond vdd | beyond vss | 0.84 | 0.93 |
| 1.14 V, -40 C | 6 | 1 | 1.00 | 0.99 | 0.99 | 0.97 | 0.98 | 1.00 |
| 1.14 V, -40 C | 37 | 0.2 | 1.00 | 0.99 | 0.97 | 0.94 | 0.97 | 1.00 |
| 1.14 V, -40 C | 37 | 1 | 0.98 | 0.92 | beyond vdd | beyond vss | 0.84 | 0.94 |
| 1.14 V, 125 C | 6 | 1 | 1.00 | 1.00 | 0.99 | 0.97 | 0.98 | 1.00 |
| 1.14 V, 125 C | 37 | 0.2 | 1.00 | 0.99 | 0.97 | 0.95 | 0.97 | 0.99 |
| 1.14 V, 125 C | 37 | 1 | 0.98 | 0.90 | beyond vdd | beyond vss | 0.82 | 0.93 |

Every pulse of 0.05 ns, and every pulse at 6 units, stays at 0.97 or above at every level, but for the 1 ns down pulse at 6 units and 0.3 vdd, which reads 0.966 to 0.973. At 37 units the 1 ns pulse leaves the pump's compliance at every level on one side at least (the up side from 0.5 vdd, the down side at every level, and vp would pass a rail at the window's ends), and the 0.2 ns down pulse leaves it at 0.3 vdd at all three runs. A pump with a cascode or a saturated switch needs about 0.15 V more on each side, and with it even the 0.05 ns pulses at 0.7 vdd (up) and 0.3 vdd (down) fall to 0.88 to 0.97 on this sweep. At 1.14 V the up side at 0.7 vdd has 0.34 V of headroom and the kick of a 1 ns pulse at 37 units is 0.42 V, so no source of any kind holds its current there.

C2 cannot buy this back. The filter analysis in the same tool, with the loop gain set for 2.2 MHz at nominal, gives a phase margin of 56.8 deg at 1.37 of nominal gain with C2 = 0.32 pF, 55.3 deg with 0.48 pF and 53.8 deg with 0.64 pF (typical passives), against the specification's 55 deg, while the kick only falls from 440 to 361 and 305 mV. Narrowing the window to 0.35 to 0.65 vdd gains 0.06 V at each end, which does not cover a 0.42 V kick either. The kick comes down to that of the 6-unit pulses only if the net width at 37 units carries no more charge than 1 ns at 6 units, about 0.16 ns (98 mV at 1.14 V), and the down side at 0.3 vdd then still needs sinks that work with less drain voltage.

## After the attempts

The pump's unit current was later raised by 73/54 (its reference went from 73/3 to 18 segments), so that the charge it delivers per pulse pair gives the loop gain that the sequencer's constant takes. That was a loop-gain fix, not an attempt at this row. It scales every kick above by the same 1.35, so the 1 ns pulse at 37 units now kicks vp by about 0.59 V, and the pump bench at typ_1p20V_25C on commit e605242 read charge_ratio_min 0.5447 (0.5244 to 0.5559 at 1.14 V, -40 and 125 C) and charge_ratio_max 0.8589 (schematic).
