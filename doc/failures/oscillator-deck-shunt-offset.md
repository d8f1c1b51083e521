# Oscillator decks ran fast against the loop

With the split varactor, the loop bench's start deck put band 28 at 1.0 GHz near 0.626 V at typical, but in the loop deck the oscillator ran about 3.5 % slower at the same vctrl, so the loop started far from lock. The start deck, the tune, varactor and quad benches and the model bench's oscillator fits all build their decks from one oscillator deck, which set rshunt to 10 Mohm, while the loop deck set it to 1 Gohm.

The varactor gate bias is a high-impedance network. The 5/8 vdd tap of vvar_low has a source resistance near 19 kohm, vvar_high is fed from vdd through one 10 kohm segment, and each carries twelve gate nodes through rhigh, every one with a shunt of its own. At 10 Mohm the shunts pulled vvar_low down by 73 mV and vvar_high by 56 mV, which lowered the varactors' mean capacitance. The table holds the trace runs at typical, band 28 and vctrl near 0.6 V, with the frequency read as three times the ring's.

| Deck | rshunt | vctrl | vvar_low | vvar_high | 20 to 50 ns | 200 to 300 ns |
|---|---|---|---|---|---|---|
| oscillator deck, vctrl from a source | 10 Mohm | 0.600 V | 0.676 V | 1.143 V | 0.99637 GHz | 0.99537 GHz |
| oscillator deck, vctrl from a source | 1 Gohm | 0.600 V | 0.749 V | 1.199 V | 0.96313 GHz | 0.96231 GHz |
| loop deck, preset held, vctrl behind the filter | 1 Gohm | 0.599 V | 0.749 V | 1.199 V | 0.96335 GHz | 0.96242 GHz |

The other two suspects are small. The gate bias settles with a time constant near 70 ns after the ring starts, because vvar_low carries the twelve gates' coupling capacitors as well as its own decoupling, and a reading in the first 50 ns is 0.08 % fast against one after 200 ns. With the same shunt, the loop deck (vctrl behind the filter's R3 and C3, preset held) and the oscillator deck (vctrl from a source) agree within 0.02 %, so the harmonics on vctrl do not move the varactors' mean capacitance by a measurable amount.

The oscillator deck now sets rshunt to 1 Gohm, as the loop deck does, so the loop's start deck, the tune and varactor benches and the model bench's oscillator fits read the same oscillator as the loop. The 10 Mohm shunt had been chosen so that every quad mismatch sample found its operating point (see the failure note on mismatch samples with no operating point). At 1 Gohm sample 4 failed again, so the quad deck alone uses 100 Mohm, which reads 0.3 % fast against 1 Gohm (samples 1, 2, 3 and 5 at band 28) and converges in all 20 samples.

With the fix, the loop bench at typical (schematic, signoff sim) read band 26 at 0.6267 V from its start deck and ended its run at 0.6291 V, so the start deck and the loop deck agree within 0.04 % at 153.75 MHz/V. The loop locked from its 1.90 ns start in 180 ns, with a lock error of 0.025 ns.

The same bench at the slow and fast corners ended at 0.6323 and 0.5692 V against start points of 0.6115 and 0.5883 V, which is 0.26 and 0.30 % of the target at 123.92 and 157.27 MHz/V.

The quad deck's 0.3 % did not hold once the bias cell had its rsil degeneration and the ring tails were cut to 36 bias units. In scratch runs of the quad deck of commit b7eca2f at typical without mismatch (schematic, phases held), band 14 at 0.6 V ran at 0.854 GHz with 100 Mohm and at 0.974 GHz with 1 Gohm, because the shunts pulled the tails' filtered bias vbn_ring from 0.414 to 0.391 V at the operating point (vvar_low moved only from 0.749 to 0.742 V). The quad deck is now at 1 Gohm as well, since holding the four phases for the operating point lets every sample converge there (see the failure note on mismatch samples with no operating point).
