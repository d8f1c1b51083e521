# Quadrature, attempt 2

The combiner inverters and the swing amplifier's gain stages were given more gate area, the amplifier's feedback resistors were shortened to keep its input settling near 5 ns, and the oscillator deck's rshunt was lowered so that every mismatch sample finds its operating point. The varactor, the bias cell and the ring stage were not changed. With these changes the quad bench at the typical corner (schematic, 20 mismatch samples, seeds 1 to 20) converged in all 20 samples and gave 1.83 to 5.47 deg against the 5 deg limit. One sample (seed 2) misses, and the best figure of the row so far is this 5.47 deg worst case.

## Changes

| Device | Attempt 1 | Attempt 2 | Reason |
|---|---|---|---|
| combiner MPA, MPB, MPC | 2/0.13 um | 6/0.13 um, 3 fingers | threshold spread 4.3 to 2.5 mV, still under a tenth of the ring node capacitance |
| combiner MNA, MNB, MNC | 1/0.13 um | 3/0.13 um, 2 fingers | threshold spread 10.8 to 6.2 mV |
| combiner MPL, MNL | 0.4 and 0.2/0.13 um | 1.2 and 0.6/0.13 um | same share of the combined node as before |
| amplifier MPA | 3/0.13 um | 8/0.2 um, 4 fingers | threshold spread 3.5 to 1.7 mV, length spread 1.5 to 1.0 % |
| amplifier MNA | 1.5/0.13 um | 4/0.2 um, 2 fingers | threshold spread 8.8 to 4.4 mV |
| amplifier MPM, MNM | 3 and 1.5/0.13 um | 6 and 3/0.13 um | second trip point, threshold spread down by 1.4 |
| amplifier CC1 | 5 by 5 um | 10 by 10 um | coupling stays near four times the larger gate |
| amplifier CC2 | 4 by 4 um | 7 by 7 um | the same for the second stage |
| amplifier RF1 | 0.5 by 50 um, 3 bends (104 kohm) | 0.5 by 25 um, 1 bend (26 kohm) | sense node time constant back near 5 ns |
| amplifier RF2 | 0.5 by 50 um, 3 bends (104 kohm) | 0.5 by 50 um, 1 bend (52 kohm) | the same for the second stage |
| oscillator deck rshunt | 1 Gohm | 10 Mohm | see the failure note on samples with no operating point |

The threshold spreads are from the kit's mismatch model (3.9 mV um for the nmos and 2.2 mV um for the pmos over the square root of the gate area, and 2 nm of length and 4 nm of width for each device, whatever its number of fingers). The length term does not fall with width, so the first amplifier stage was also made longer.

## Where the error came from

Before the change, runs of seed 1 with the kit's mismatch switched off (mm_ok=0) in all but one group of blocks gave the following worst spacing errors at band 28. Note that switching a group off can change the random draws of the blocks that follow it in the deck, so each figure is best read as a separate draw of that group, not as a share of the same sample.

| Mismatch left on | Worst spacing error at band 28 |
|---|---|
| all blocks | 9.89 deg (worst of bands 28 and 36) |
| ring stage, varactor and bank | 1.65 deg |
| combiner, amplifier, buffer and dividers | 7.54 deg |
| swing amplifier alone | 4.02 deg |
| combiner alone | 1.07 deg |
| ring stage alone | 1.39 deg |
| varactor alone | 0.51 deg |

The swing amplifier dominated, because each self-biased stage turns its own trip point offset into a shift of the output crossing of about pi times the offset over vdd, in radians of the output.

With the new sizes, seed 2 is the worst sample (5.47 deg at band 28, 4.85 deg at band 36). The blocks that come after the ring stages and varactors in the deck draw their mismatch later, so switching those off leaves the ring's own draws unchanged. These runs of seed 2 show that the ring stage and the varactor now carry nearly all of the error.

| Seed 2, mismatch left on | Band 28 | Band 36 |
|---|---|---|
| all blocks | 5.47 deg | 4.85 deg |
| all but the buffers, dividers and bias | 5.71 deg | 4.77 deg |
| ring stage, varactor, bank and combiner | 5.02 deg | 3.78 deg |
| ring stage and varactor | 5.01 deg | 4.08 deg |

Scratch copies of seed 2 with one group's devices at four times the gate area (same draws, so each offset falls by half) gave the following. Each also moves the frequency, so the bands are not at the same place.

| Seed 2, four times the gate area in | Band 28 | Band 36 |
|---|---|---|
| ring input pair, 72/0.8 um | 4.03 deg (0.551 GHz) | 4.22 deg (0.512 GHz) |
| ring pmos loads and coupling pair, at 0.52 um | 4.68 deg (0.735 GHz) | 3.40 deg (0.667 GHz) |
| varactor, 12/1 um | 4.84 deg (0.794 GHz) | 4.72 deg (0.712 GHz) |
| combiner and both amplifier stages | 3.82 deg (0.837 GHz) | 5.12 deg (0.766 GHz) |

No single group explains the remaining error, and the varactor does not dominate it. The ring stage's input pair already has the smallest threshold spread in the stage (1.0 mV at 36/0.4 um) against 2.2 and 2.5 mV for its pmos loads and coupling pair, and more gate area anywhere in the stage adds to the ring node capacitance that sets the band range.

## Runs

| Run | Samples | Worst | Spread | Above 5 deg | Converged |
|---|---|---|---|---|---|
| attempt 1 in CI | 20 | 12.0 deg | 3.8 to 12.0 deg | not recorded | 16 of 20 |
| larger devices, RF1 and RF2 at 104 kohm | 20 | 8.39 deg | 1.05 to 8.39 deg | 4 | 20 of 20 |
| larger devices, RF1 26 kohm, RF2 52 kohm | 20 | 5.47 deg | 1.83 to 5.47 deg (mean 3.45) | 1 | 20 of 20 |
| the same, no mismatch | 1 | 0.38 deg | 0.10 to 0.38 deg over the three bands | 0 | yes |

Every run is the quad bench at typ_1p20V_25C on the schematic. In the last 20-sample run, 9 samples were above 3.5 deg. Each sample took 0.71 to 0.98 CPU minutes (17.2 in all), against the bench's time-out of 10 minutes.

The range and the power were checked in a scratch deck of the loaded oscillator with the old and the new combiner and amplifier, and the tune and loop benches were not run. Band 0 was run at 0.7 vdd and band 63 at 0.3 vdd in one transient, and the frequencies are three times the ring's.

| Figure | Corner | Attempt 1 | Attempt 2 |
|---|---|---|---|
| band 0 at 0.7 vdd | slow_1p14V_125C | 1.859 GHz | 1.785 GHz |
| band 63 at 0.3 vdd | fast_1p26V_m40C | 0.676 GHz | 0.666 GHz |
| band 0 at 0.7 vdd | fast_1p26V_m40C | 2.010 GHz | 1.913 GHz |
| supply power, band 23 at 0.562 V | typ_1p20V_25C | 6.36 mW (1.037 GHz) | 8.48 mW (1.007 GHz) |

At the slow corner the output chain now follows band 0 up to 1.18 GHz at clk0, where the first amplifier gave no edges at all. The power of the oscillator deck rose by 2.1 mW, which would put the loop bench's figure near 8.7 mW against 15 mW.

## Next

The ring stage's input pair, pmos loads and coupling pair all need more gate area at the same strength, and the varactor some too. The node capacitance that this adds must be taken back from the bank, and the range rechecked at slow and fast.
