# Drawn core 40 % slower than its schematic

## Symptom

The first extracted oscillator core reached 0.810, 0.728 and 1.034 GHz in band 0 at the window's high end (typ, slow, fast) against 1.375, 1.199 and 1.745 GHz for the schematic with its estimated wire loads, so core_fmax was missed at typ and slow and band 63 fell to 0.268 to 0.458 GHz. Each ring node carries 64 to 77 fF of extracted wiring, against the 7 fF that the schematic estimates.

## Cause

The figures below come from scratch decks of the core bench's deck (extracted core, typical, band 0 at the window's high end unless named) run on the layout of b43c3db and its extraction, and from the core and range benches run by signoff sim on the commits named.

Two causes, of which the wiring is the smaller.

Magic writes every gate finger as a transistor of its own, so the core came out as 996 transistors where the schematic has 254. The kit's model divides a transistor's outer fringe capacitance by its ng, so a finger simulated alone carries the fringe of a whole device. On one 18-finger input transistor (AC at 1 GHz, typical) the split fingers read 116 fF of gate and 24.4 fF of drain capacitance, against 102 and 17.6 fF for the same device with ng = 18. The split netlist also has 216 internal gate nodes on the ring tails' bias, and the benches' 1 Gohm shunt on each of them drew 79 nA through the bias filter's 520 kOhm, which took vbn_ring 52 mV low and the ring's current from 5.06 to 4.01 mA. With the wiring removed, the split netlist still ran 9.5 % under the schematic, and it took four times the schematic's CPU time.

The wiring itself, with the fingers merged, costs about 0.2 of band 0's node capacitance. A ring node reads 264 fF in band 0 and 610 fF in band 63 (20 fF added to each ring node moved the two bands by 7.1 and 3.2 %), and the extracted wiring adds about 43 fF to band 0.

## Fix

The benches simulate Magic's extraction with each device's fingers merged back into one transistor of the same ng and the summed junction areas (tools/merge_fingers.py, the netlist that both configurations give as the core's `extracted`; signoff matches it against the schematic). That alone brought the loss to 14.7, 17.4 and 16.3 % at fmax and 3.7, 4.3 and 4.0 % at fmin (typ, slow, fast, core bench).

Magic also writes the drawn RF varactors as plain transistors, whose model has far less gate charge than the kit's RF model (rfmode = 1, which the schematic uses). On the plain model the oscillator's gain at 1.0 GHz read 89 MHz/V at typical against 126 MHz/V with rfmode = 1 (core deck, band 14, 0.45 to 0.55 vdd), and the pump code needed for the loop gain ran past the DAC at N = 16 to 19. The merge puts rfmode = 1 back on every merged transistor that matches an RF transistor of the schematic (same model, bulk and length, ends on the same ports), and fails when the counts differ.

The bank's capacitors were then scaled by 1.2 in area, which restores the span that the wiring compresses, and the ring tails' current was raised by a third with a narrower diode in the bias cell, which re-centres the plan. Both were chosen on the range bench's crossings of the extracted core: band 0 at slow, -40 C, 1.14 V moved from 0.915 to 1.087 GHz and band 63 at fast, 125 C, 1.26 V from 0.698 to 0.749 GHz. More tail current alone raises band 63 faster than band 0 (a quarter more current lifted them by 15.3 and 13.0 % at typical), so it could not have done both.
