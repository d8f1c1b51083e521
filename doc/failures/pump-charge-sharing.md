# Pump charge kept by the source node

The pump bench puts pulse pairs of known net width on the landed pump's switch gates through kit inverters, with the filter, 0.39 pF of cap_cmim on vctrl for the oscillator's control load and the bias cell, and compares the charge of each pair with that of a zero-width pair. The charge increment was 0.59 to 0.89 of the DC current times the net width at typical, where the loop's design takes it as 1. The model bench fits the pump by its DC current, so the transistor loop runs at about 0.7 of the model's gain, which accounts for most of the difference in model_agreement.

| Corner | charge_ratio_min | charge_ratio_max | offset_charge_fc |
|---|---|---|---|
| typ_1p20V_25C | 0.591 | 0.894 | 7.19 |
| typ, 1.14 V, -40 C | 0.617 | 0.886 | 6.66 |
| typ, 1.14 V, 125 C | 0.581 | 0.880 | 5.87 |
| slow_1p14V_125C | 0.600 | 0.885 | 5.64 |
| slow, 1.14 V, -40 C | 0.620 | 0.906 | 5.29 |
| fast_1p26V_m40C | 0.542 | 0.906 | 8.80 |
| fast, 1.14 V, -40 C | 0.586 | 0.899 | 7.76 |
| fast, 1.14 V, 125 C | 0.561 | 0.854 | 5.67 |
| slow transistors, bcs passives | 0.581 | 0.883 | 4.90 |
| fast transistors, wcs passives | 0.574 | 0.893 | 7.97 |

These come from the pump bench on the schematic, over 6 and 37 units, 0.3, 0.5 and 0.7 of vdd, and net widths of 0.05, 0.2 and 1 ns with either side leading. The eight transistor rows were run at commit 1f2886c with the landed pump. The two passive crossings were run from a scratch configuration on the earlier bench, which took the charge by the trapezoid described below, and were not run again.

The bench integrates the probe current on a 1 pF capacitor in the deck. It used to take each pair's charge with meas integ over the saved points, but ngspice takes a backward-Euler step after every pulse edge, and the trapezoid over the saved points differs from that step by up to about 0.3 fC a pair. This is large against the 2.5 fC of a 50 ps pair at 6 units, so those ratios moved with the step ceiling (0.918 at 20 ps and 0.787 at 25 ps, typ_1p20V_25C at 0.3 vdd). With the integrator, ceilings of 20, 25, 40, 100 and 200 ps give the same ratios within 0.001, and the bench runs at 200 ps. Against the earlier bench at 20 ps, the 50 ps ratios at 6 units moved by up to 0.027 (typ_1p20V_25C and typ at 1.14 V, -40 and 125 C) and every other ratio by less than 0.01. Shortening the 12 ns period to 6 ns or leaving out the first zero-width pair moved the ratios by up to 0.09 and 0.05, so both are kept. With the window at 0.35 to 0.65 of vdd the same pump gives 0.628 to 0.859 (typical, 1.14 V, -40 C), 0.577 to 0.855 (typical, 1.14 V, 125 C) and 0.592 to 0.890 (slow), so narrowing the window does not help this pump.

## Cause

The up sources' common drain (nup) holds about 0.28 pF behind 444 um of L = 1 um PMOS, and the down sinks' drain (ndn) holds their share behind 222 um of L = 2 um NMOS. While a pulse steers the current to vp, nup sits one switch drop above vp and follows vp's kick. After the pulse the switch connects nup to idle, which is still at vp's earlier level, so the charge that nup took during the kick goes to idle instead of the filter. The kick is large against the window, because C2 (0.32 pF) carries the pulse until R1 and R3 share it out. At 37 units a 1 ns pulse moved vp from 0.595 to 0.889 V up and from 0.676 to 0.327 V down (typ_1p20V_25C, pump bench deck).

## Fix

No fix reached the row, and the landed pump is kept. Two cascoded pumps were tried first (see the attempt records of pump_charge_low). Both put the steering pair at the sources' drains and a cascode on each branch, so that the source drains no longer follow vp. They reached 0.69 to 0.96 at typical, against 0.61 to 0.72 for the landed pump at the same codes and levels, but two effects remained at the switch edges. The idle cascode's source node sits lower than the conducting one and the switch gates kick it, so nup dips at each turn-on and recovers over about a nanosecond, and part of that recovery falls after the pulse. The cascodes also take drain voltage from the sources, which moved the DC current at 37 units by 6.5 to 8 %.

A third attempt made the steering pair itself the cascode: both switches run in saturation with their gates driven between vdd and a regulated rail, so nup and ndn sit a gate-source voltage from the rail whichever branch conducts, and no node follows vp and hands its charge to idle. At 0.5 vdd it reached 0.95 to 1.07 at 6 units and 0.81 to 0.95 at 37 units (typical). It did not land, for three reasons. Every switch edge steps the rail by the gate charge over the rail capacitance, and at 6 units nup and ndn settle from that step over about 0.3 ns, so the short pulses at 6 units read up to 1.5. The amplifier core used for a3 lags its input by 70 to 120 mV when the input sits near a rail, so the rails were not where they were set. And the sinks need about 0.3 V at 37 units, which leaves no room for a saturated switch at 0.3 vdd, so the DC down current fell by 3 to 11 %.

Two limits of the row itself were found on the way. A 1 ns pulse at 37 units kicks vp by about 0.3 V, so at the window's ends vp leaves any cascoded up or down side's compliance during the pulse, whatever the switch node. A cascode also needs about 0.15 V of the 0.34 V that lies above 0.7 of vdd at 1.14 V. The compliance analysis of the third attempt's record puts numbers on this. For a pulse short against R1 C2, the kick is the code's units times (6/73) vdd times the width over R1 C2, whatever the filter's impedance level, so an ideal pump at 37 units kicks vp by 0.44 V in 1 ns (0.13 V in 0.2 ns) at 1.20 V. On the landed pump's DC curves this leaves the down side's compliance at every level and the up side's from 0.5 vdd, and takes vp past a rail at the window's ends, and the 0.2 ns down pulse at 37 units leaves it at 0.3 vdd. Every 0.05 ns pulse stays within it, and so does every 6-unit pulse but the 1 ns down pulse at 0.3 vdd (0.97). Raising C2 to 0.48 pF takes the phase margin to 55.3 deg at 1.37 of nominal gain and only brings the kick to 0.36 V. The next design needs sinks with less drain voltage (about 0.3 V at 37 units now) before any switch can be saturated at 0.3 vdd, rails whose step at a switch edge is small against the 6-unit charge, and, for the 1 ns pulses, a row whose widths at the top code carry no more charge than 1 ns at 6 units (about 0.16 ns at 37 units).
