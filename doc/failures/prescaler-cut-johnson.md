# Prescaler loads in the oscillator decks

## Symptom

The oscillator decks cut every prescaler to its first stage (`oscillator.first_stage`). On the
Johnson prescaler the cut failed, because the first flip-flop's data input comes from the static
correction gate, which is not channel-connected to the clocked stages. A cut closed over that gate
(44 of the 50 transistors, without the output inverters of s0, s1 and s3) moved the oscillator by 13
ppm at typ_1p20V_25C, so the decks were given the four whole cells. That made the tune, range,
varactor, loop and model benches about a quarter slower, and the tune bench went over its CPU
budget.

## Cause

Every flip-flop of the Johnson counter is clocked by the phase, so each cell puts 16 clocked gates
and 34 more transistors on the input rate. The phases are driven hard by the swing amplifiers, and
the prescalers' gates are a small part of their load. With the prescalers removed altogether the
ring read 18 ppm low at typical and 30 ppm high at fast against the whole cells, so the 34
transistors behind the clocked gates cost CPU time and hardly load the phase.

## Fix

`oscillator.input_loads` puts `prescaler_gates` on each phase in place of the cell: one pmos and one
nmos of the kit, with source, drain and body on their rail, at the summed widths of the cell's
clocked transistors (2.8 um and 1.6 um at 0.13 um). The replica is read from the corner's netlist by
`oscillator.gate_replica`, which the monitor bench also uses for its dummy divider stage.

The replica was chosen against the whole cells in one oscillator deck a corner, built by
`oscillator.deck` with every other load as in `input_loads` and the varactor bench's options on
commit 250d2d6 (schematic). Each band was run for two lead segments and then at 0.45, 0.5 and 0.55
vdd, and the local gain is the slope between 0.45 and 0.55 vdd. Band 13 is the band nearest 1.0 GHz
at typical and band 32 at fast. Band 63, the slowest band, is the one nearest 0.5 GHz, and at fast
it runs at 0.72 GHz.

| Corner | Band | Whole cells | Gates, difference | Gain, whole cells | Gates, difference |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 13 | 0.998119 GHz | -3.5 ppm | 181.74 MHz/V | +0.020 % |
| typ_1p20V_25C | 63 | 0.509375 GHz | -0.8 ppm | 46.37 MHz/V | +0.003 % |
| fast_1p26V_m40C | 32 | 1.004078 GHz | +6.2 ppm | 124.04 MHz/V | -0.077 % |
| fast_1p26V_m40C | 63 | 0.722317 GHz | +3.3 ppm | 61.38 MHz/V | -0.016 % |

At typical the deck took 68.0 CPU seconds with the gates, 95.4 with the whole cells and 70.9 with no
prescaler at all, run three or four at a time on three cores. Run again beside the tune bench, the
whole cells took 98.4 and the gates 77.4 (the gates as committed in d55bc48, with the same figures).
The CPU time of one deck moves by about 10 % with the load of other runs on the machine.

Two replicas of the first flip-flop, its data tied high in one and low in the other at twice the
multiplier, read within 29 ppm and 0.14 % but took 82.8 CPU seconds. The same with the flip-flop
whose data is held high reduced to its clocked gates, on the nodes they rest at, read within 6 ppm
and 0.24 % in 73.6 CPU seconds.

At fast, the deck with the whole cells and the one with no prescaler both printed a singular matrix
warning in the operating point (at ph0 and at a node of a swing amplifier), which `spice.run` counts
as a failure, and their figures were read from their tables. The decks with a replica ran without
it.

The varactor bench at typ_1p20V_25C (`signoff sim`, schematic) read band 13 and a gain ratio of
1.2181 with the whole cells on commit 250d2d6 and 1.2188 with the gates on d55bc48. Every printed
frequency was the same or one apart in its fifth digit, and every gain within 0.1 %. It took 2.66
CPU minutes before and 1.51 after, the first run beside four oscillator decks on three cores and the
second beside the tune bench. The tune bench at fast_1p26V_m40C on d55bc48 read range_low 0.70446
GHz, range_high 1.74075 GHz and band_overlap 311.42 % in 28.01 CPU minutes.
