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

The fix was built and benched on a trial copy of the bias cell and is not in the design yet. In it the degeneration resistor (rdegenerate) is rsil. Its resistance rises about 3100 ppm/K, which nearly cancels kT/q near room temperature, so the unit current stays within 8 % over -40 to 125 C at every corner. The length was set for the same 25 C current as before at typical, so the bank sees the same frequencies there. At 25 C band 43 at fast runs 4 % faster and band 31 at slow 2.6 % slower than before, following the corner spread of rsil against rppd. The pump's unit current comes from vdd across its own rppd and does not move.

The oscillator deck with the trial bias cell gives:

| Corner | Band | Bias | -40 C mid (GHz) | 25 C mid (GHz) | 125 C mid (GHz) | 125 C over -40 C | Linear coefficient (ppm/K) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 34 | rppd | 0.714 | 0.857 | 1.110 | 1.555 | 2800 |
| typ_1p20V_25C | 34 | rsil | 0.851 | 0.859 | 0.927 | 1.089 | 532 |
| fast_1p26V_m40C | 43 | rppd | 0.851 | 1.006 | 1.273 | 1.495 | 2539 |
| fast_1p26V_m40C | 43 | rsil | 1.052 | 1.046 | 1.095 | 1.040 | 246 |
| slow_1p14V_125C | 31 | rppd | 0.563 | 0.686 | 0.885 | 1.573 | 2852 |
| slow_1p14V_125C | 31 | rsil | 0.651 | 0.668 | 0.740 | 1.136 | 802 |

The linear coefficient is the 165 K difference over the 25 C frequency. With a band about 1.5 % wide near 1 GHz, the ramp now crosses about 6 bands at typical, 3 at fast and 9 at slow, against about 27 to 31 before in this deck.

The bias_startup bench was run again on both resistors:

| Corner | Resistor | Unit current (uA) | Start (us) | Filter bypass open (us) | vbn_ring last within 1 mV (us) | Power (uW) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | rppd | 10.30 | 1.11 | 4.48 | 1.32 | 164 |
| typ_1p20V_25C | rsil | 10.34 | 1.11 | 4.46 | 1.32 | 164 |
| slow_1p14V_125C | rppd | 11.59 | 1.22 | 4.62 | 1.92 | 172 |
| slow_1p14V_125C | rsil | 8.12 | 1.29 | 6.01 | 1.72 | 124 |
| fast_1p26V_m40C | rppd | 10.30 | 1.02 | 3.91 | 3.15 | 174 |
| fast_1p26V_m40C | rsil | 14.40 | 0.99 | 3.13 | 8.29 | 235 |

At slow the bypass opens later because its sink is a fraction of the lower unit current. That is on the safe side of the supply ramp limit given in the note on the bias filter start-up. At fast the unit current is now 40 % higher at -40 C, and vbn_ring ends 1.46 mV below vbn against 1.03 mV before. Because that offset is larger than the bench's 1 mV settling band, vbn_ring is counted as settled only at 8.29 us, after the filter's slow approach, where it was 3.15 us on rppd.

The varactor bench with the trial bias cell gives these gain ratios across the window, each in the band nearest 1.0 GHz at mid-window (limit 1.5):

| Corner | Band | Swept frequencies (GHz) | Gain ratio |
|---|---|---|---|
| typ_1p20V_25C | 25 | 0.953 to 1.050 | 1.21 |
| fast_1p26V_m40C | 50 | 0.939 to 1.010 | 1.20 |
| slow_1p14V_125C | 16 | 0.940 to 1.046 | 1.10 |

## Effect on band choice

Because the current no longer follows temperature, every corner now runs at about its 25 C speed at its own temperature. In band 43 at fast_1p26V_m40C the output runs at 1.052 GHz at -40 C where it ran at 0.851 GHz. In band 31 at slow_1p14V_125C it runs at 0.740 GHz at 125 C where it ran at 0.885 GHz. At slow band 16 already reaches 1.0 GHz, so the bank keeps its reach at the top of the range. The low end of the range at fast was not checked, and the model parameter sets fitted before this change no longer describe the oscillator. The tune, loop and model benches have not been rerun on the new bias cell.

The ring_startup bench at slow_1p14V_125C fails with either resistor. With rppd the ring starts in a 215 to 223 deg mode, and with rsil it has grown to no more than 0.4 mV by 300 ns in bands 0, 21 and 63. With a 100 ns supply ramp at slow, vbn_ring reaches 0.159 V (rppd) and 0.116 V (rsil) at the 250 ns kick, against 0.458 and 0.413 V at 2 us, so the kick meets a ring with a fraction of a microamp in each tail unit. The bias start at slow has to be made faster, or the kick placed later, before this bench can judge the ring on either resistor.

At typ_1p20V_25C the ring_startup bench passes on rppd and fails on rsil. The start times agree within 0.3 ns in bands 0, 21 and 63 (42.2, 33.8 and 31.2 ns on rsil), but in band 63 on rsil the measure of the second ring's lag finds no crossing between its start at 291 ns and the end of the run at 300 ns, so the mode is not reported. A band 63 ring period is about 15 ns, so the run is likely too short for that measure rather than the ring wrong, but this was not run longer.

The trial bias cell stays out of the design until the tune, loop and model benches have been rerun with it, because every corner then runs at about its 25 C speed at its own temperature and the low end of the range at the fast corner moves up by about a fifth. The drift case of the model bench met its rows at typical and fast on the design's own bias (rppd) once the tails took the filtered bias.
