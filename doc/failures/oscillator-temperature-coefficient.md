# Oscillator temperature coefficient

## Symptom

The model bench fitted the oscillator with a linear temperature coefficient of +2350 to +2540 ppm/K, so the drift case (-40 to 125 C and back at 1 C/us) took about 50 band steps each way and slipped cycles at the fast corner (see the note on cycle slips in the temperature ramp). A starved ring would normally slow down as it heats.

## Cause

The tail current rises with temperature. The beta multiplier in the bias cell runs in weak inversion (vbn about 0.41 V), where its current is about n kT/q ln 4 over the degeneration resistor. That resistor was rppd, which is almost flat in temperature, so the unit current followed kT/q and every ring tail mirrored it.

The oscillator deck was run at typical in band 34 with one part of the bias held at a time. Frequencies are three times the ring rate at vctrl of 0.3, 0.5 and 0.7 vdd (the comparator window and its centre), read from 10 ns segments after a 20 ns start.

| Case at typ_1p20V_25C, band 34 | -40 C mid (GHz) | 25 C mid (GHz) | 125 C mid (GHz) | 125 C over -40 C |
|---|---|---|---|---|
| bias cell as it was | 0.714 | 0.857 | 1.110 | 1.555 |
| vbn_ring held at 0.4133 V | 0.728 | | 1.029 | 1.414 |
| vvar_low and vvar_high held at 0.7539 and 1.2200 V | 0.715 | | 1.107 | 1.548 |
| tail current held (103 uA into ten unit diodes) | 0.880 | 0.910 | 0.966 | 1.098 |

The cases with a held voltage were not run at 25 C, where they match the first row by construction.

Holding the varactor gate biases changes nothing, and the bias cell holds them at 0.7498 and 1.1999 V from -40 to 125 C in its own DC sweep. The spread across the window is the same at every temperature (7.6 %, 6.9 % and 6.2 % from low to high control at -40, 25 and 125 C), so the varactor against the bank is not the source either. Holding the tail gate voltage removes only about a quarter of the rise, because a tail at fixed gate voltage near threshold still gains current as its threshold falls. With the tail current held, the ring devices alone leave +9.8 % over the range.

The bias cell alone (the bias_temperature deck, a DC sweep of temperature) gives these unit and tail currents. The tail drain is held at 0.25 V.

| Corner | Degeneration resistor | Unit at -40 C (uA) | Unit at 25 C (uA) | Unit at 125 C (uA) | Tail at -40 C (uA) | Tail at 25 C (uA) | Tail at 125 C (uA) | vbn at -40 / 25 / 125 C (V) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | rppd, 1 um by 39 um | 8.24 | 10.30 | 14.18 | 280 | 363 | 512 | 0.414 / 0.416 / 0.436 |
| typ_1p20V_25C | rsil, 0.5 um by 750 um | 10.88 | 10.34 | 10.37 | 376 | 364 | 373 | 0.436 / 0.417 / 0.392 |
| fast_1p26V_m40C | rsil, 0.5 um by 750 um | 14.41 | 13.55 | 13.41 | 503 | 480 | 482 | |
| slow_1p14V_125C | rsil, 0.5 um by 750 um | 8.25 | 7.96 | 8.12 | 282 | 278 | 291 | |

## Fix

The bias cell's degeneration resistor (rdegenerate) is now rsil, 0.5 um by 750 um, in place of the rppd. Its resistance rises about 3100 ppm/K, which nearly cancels kT/q near room temperature, so the unit current and every tail mirrored from it stay flat over -40 to 125 C. The length gives the same 25 C unit current as before at typical. The pump's unit current comes from vdd across its own rppd and does not move.

The bias_temperature deck (a DC sweep of temperature, one ring tail of 36 units with its drain held at 0.25 V, schematic) gives:

| Corner | Unit at -40 C (uA) | Unit at 25 C (uA) | Unit at 125 C (uA) | Tail at -40 C (uA) | Tail at 25 C (uA) | Tail at 125 C (uA) | Tail spread | vbn at -40 / 25 / 125 C (V) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 10.88 | 10.34 | 10.37 | 329.8 | 319.7 | 327.4 | 3.2 % | 0.436 / 0.417 / 0.392 |
| slow_1p14V_125C | 8.25 | 7.96 | 8.12 | 247.2 | 243.9 | 255.7 | 4.8 % | 0.463 / 0.442 / 0.413 |
| fast_1p26V_m40C | 14.41 | 13.55 | 13.41 | 441.6 | 421.9 | 423.3 | 4.7 % | 0.413 / 0.396 / 0.378 |

The spread is the largest tail current over the smallest, less one, and the limit is 8 %. With the tails at their former 41 units the same deck gave 364 to 376 uA at typical, 278 to 291 uA at slow and 480 to 503 uA at fast. The tails are now 36 units, because the bank was re-centred on the flat current (see the attempt record on quadrature, fourth attempt).

The oscillator deck (the loaded oscillator of the tune bench, schematic) was run in band 13, the band nearest 1.0 GHz at typical, at 0.5 vdd at each corner's process and supply and at three temperatures. Each figure is read from 24.5 to 30 ns after the ring's start.

| Corner | -40 C (GHz) | 25 C (GHz) | 125 C (GHz) | 125 C over -40 C | Linear coefficient (ppm/K) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.998 | 0.993 | 1.055 | 1.057 | 345 |
| slow_1p14V_125C | 0.768 | 0.772 | 0.842 | 1.097 | 585 |
| fast_1p26V_m40C | 1.312 | 1.291 | 1.332 | 1.016 | 97 |

The linear coefficient is the 165 K difference over the 25 C frequency. On the former bias the same deck gave 2539 to 2852 ppm/K. The remaining rise at slow and typical comes from the ring devices themselves, and at fast the current's small fall toward 125 C nearly cancels it. With a band about 1.5 % wide near 1 GHz, the temperature ramp now crosses about 4 bands at typical, 5 at slow and 1 at fast.

## Trial figures

These figures were taken on a trial copy of the bias cell with rsil, before the change, with the tails at 41 units and the quadrature sizing of the second attempt.

| Corner | Band | Bias | -40 C mid (GHz) | 25 C mid (GHz) | 125 C mid (GHz) | 125 C over -40 C | Linear coefficient (ppm/K) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 34 | rppd | 0.714 | 0.857 | 1.110 | 1.555 | 2800 |
| typ_1p20V_25C | 34 | rsil | 0.851 | 0.859 | 0.927 | 1.089 | 532 |
| fast_1p26V_m40C | 43 | rppd | 0.851 | 1.006 | 1.273 | 1.495 | 2539 |
| fast_1p26V_m40C | 43 | rsil | 1.052 | 1.046 | 1.095 | 1.040 | 246 |
| slow_1p14V_125C | 31 | rppd | 0.563 | 0.686 | 0.885 | 1.573 | 2852 |
| slow_1p14V_125C | 31 | rsil | 0.651 | 0.668 | 0.740 | 1.136 | 802 |

The bias_startup bench was run on both resistors:

| Corner | Resistor | Unit current (uA) | Start (us) | Filter bypass open (us) | vbn_ring last within 1 mV (us) | Power (uW) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | rppd | 10.30 | 1.11 | 4.48 | 1.32 | 164 |
| typ_1p20V_25C | rsil | 10.34 | 1.11 | 4.46 | 1.32 | 164 |
| slow_1p14V_125C | rppd | 11.59 | 1.22 | 4.62 | 1.92 | 172 |
| slow_1p14V_125C | rsil | 8.12 | 1.29 | 6.01 | 1.72 | 124 |
| fast_1p26V_m40C | rppd | 10.30 | 1.02 | 3.91 | 3.15 | 174 |
| fast_1p26V_m40C | rsil | 14.40 | 0.99 | 3.13 | 8.29 | 235 |

At slow the bypass opens later because its sink is a fraction of the lower unit current. That is on the safe side of the supply ramp limit given in the note on the bias filter start-up. At fast the unit current is 40 % higher at -40 C, and vbn_ring ends 1.46 mV below vbn against 1.03 mV before. Because that offset is larger than the bench's 1 mV settling band, vbn_ring is counted as settled only at 8.29 us, after the filter's slow approach, where it was 3.15 us on rppd. The bias_startup bench was not run again with the tails at 36 units.

## Effect on band choice and open points

Because the current no longer follows temperature, every corner runs at about its 25 C speed at its own temperature. The slow corner at 125 C is now the slowest case the tune bench sees, and the fast corner at 125 C and 1.26 V sets the low end of the range. The bank was re-centred for this (see the attempt record on quadrature, fourth attempt, and the range bench's rows at the crossings). The model parameter sets fitted before this change no longer describe the oscillator, and the loop and model benches were not rerun with it.

The ring_startup bench at slow_1p14V_125C failed with either resistor on the trial copy. With rppd the ring started in a 215 to 223 deg mode, and with rsil it had grown to no more than 0.4 mV by 300 ns in bands 0, 21 and 63, because with a 100 ns supply ramp at slow vbn_ring reaches only 0.116 V (rsil) at the 250 ns kick against 0.413 V at 2 us. At typical the bench passed on rppd, and on rsil the measure of the second ring's lag in band 63 found no crossing before the end of the 300 ns run, which is likely too short for a band 63 period of about 15 ns. The ring_startup bench was not run on the design's bias.
