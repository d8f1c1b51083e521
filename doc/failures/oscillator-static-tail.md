# Oscillator frequency tail after a vctrl step

## Symptom

After a step of vctrl across the whole window (0.3 to 0.7 of vdd in 1 ns) the loaded oscillator in band 21 took about 80 ns to come within 0.5 % of the step at slow_1p14V_125C, and longer at typ and fast. The tune, varactor and model benches read each segment from 4.5 ns after its step to its end, 10 to 13 ns after it, so their local gains carried part of that tail.

The figures come from the tail deck (`tools/oscillator_tail.py`, run with `signoff sim tools/oscillator_tail.toml tail`) on the schematic core with its estimated wire loads and the varactor bench's ring loads, at commit 283b58a with the deck added. The deck holds each window end for 200 ns and steps up, then down. Each error is the output frequency (three times the ring's, over 10 ns centred on the moment) less the frequency of the hold's last 20 ns, in percent of the step, and negative means short of the target. The bias excursions are the largest moves of vvar_low and vvar_high after each step.

| Corner | Window ends, GHz | Up, 20 / 40 / 80 ns, % | Down, 20 / 40 / 80 ns, % | vvar_low up / down, mV | vvar_high up / down, mV |
|---|---|---|---|---|---|
| slow_1p14V_125C | 0.69537, 0.75122 | -3.03 / -1.66 / -0.50 | -1.44 / -1.03 / -0.52 | 15.4 / -14.2 | 30.5 / -29.2 |
| typ_1p20V_25C | 0.83631, 0.90221 | -3.38 / -1.64 / -0.38 | -1.87 / -1.30 / -0.62 | 17.6 / -16.4 | 35.9 / -34.3 |
| fast_1p26V_m40C | 1.1266, 1.2154 | -4.06 / -1.66 / -0.27 | -2.46 / -1.65 / -0.74 | 21.7 / -19.9 | 45.5 / -43.1 |

At slow vvar_low was still 2 mV off 175 ns after the step, so the hold's end was not quite settled and these errors are somewhat low.

## Cause

The step couples through each varactor's channel into its gate node and from there through the rhigh bias resistor into vvar_low or vvar_high. Each net carries the twelve gates' coupling capacitors beside its own 0.6 pF, about 3.4 pF on vvar_low and 2.6 pF on vvar_high by the device values. vvar_low came from a ladder of 10 kohm segments (about 19 kohm at the tap) and vvar_high from vdd through one such segment, so at slow they recovered with time constants near 100 and 35 ns. A rise of a gate bias acts on its half of the varactor like a fall of vctrl, so the frequency fell short of each step. Fitted to the same run at slow, a millivolt on vvar_high moved the frequency by about 0.17 % of the step at the window's high end, and a millivolt on vvar_low by about 0.18 % at its low end, while each net acted little at the other end.

More decoupling alone does not cure it, because the kick then shrinks only as fast as the recovery slows. By the nets' RC estimate, bringing the move left at 20 ns under 1.5 mV with the old resistors would take about 25 pF of cap_cmim on each net, and the nets would then rise about ten times more slowly at power-up.

## Fix

The ladder's eight equal segments are now rppd 6 um by 19 um (about 0.82 kohm, 1.5 kohm at the tap), and vvar_high is fed through rppd 4 um by 19 um (about 1.2 kohm). The decoupling is unchanged. The DC values stay 5/8 of vdd and vdd, and at slow they moved from 0.7107 to 0.7124 V and from 1.1393 to 1.1399 V, because the shunts' drop across the ladder is smaller.

| Corner | Window ends, GHz | Up, 20 / 40 / 80 ns, % | Down, 20 / 40 / 80 ns, % | vvar_low up / down, mV | vvar_high up / down, mV |
|---|---|---|---|---|---|
| slow_1p14V_125C | 0.69517, 0.75118 | -0.147 / -0.005 / -0.007 | -0.136 / -0.028 / 0.002 | 10.7 / -9.9 | 19.2 / -18.4 |
| typ_1p20V_25C | 0.83628, 0.90215 | -0.173 / 0.006 / 0.005 | -0.265 / -0.042 / -0.005 | 11.8 / -10.9 | 21.5 / -20.6 |
| fast_1p26V_m40C | 1.1266, 1.2153 | -0.103 / 0.034 / 0.024 | -0.298 / -0.054 / -0.023 | 14.2 / -13.0 | 26.5 / -25.4 |

The largest error from 20 ns on is 0.15, 0.27 and 0.30 % of the step at slow, typ and fast. In the first 15 ns the nets and the gate nodes, which settle through rhigh in the varactor pair, still hold part of the kick (0.4 to 1.3 % of the step at 10 ns), so a bench that reads a segment sooner than 20 ns after its step still reads some tail.

The bias cell's supply current, from an operating point of the cell alone in the same runs, rose from 108.8 to 248.6 uA at slow, from 137.0 to 301.8 uA at typ and from 186.4 to 379.9 uA at fast, about 0.2 mW at typical. The resistors' drawn area grows from 342 to 988 um². The supply now reaches the gate biases through corners near 30 MHz (vvar_low) and 50 MHz (vvar_high) instead of 2.5 and 6 MHz, as estimated from the device values.

The static tuning did not move. At slow the window ends above agree within 0.03 %, and a copy of the varactor bench with 200 ns segments, each read over its last 50 ns, gave the same local gains in band 6 before and after (216.65, 206.62, 214.61, 220.79 and 183.58 MHz/V, ratio 1.2027, against 217.68, 206.45, 214.33, 220.80 and 183.82 MHz/V, ratio 1.2011). The varactor bench's own 10 ns segments now read within 2 % of those gains, against up to 6.4 % before, so the figures of the benches that read short segments moved (signoff sim, schematic). The tune bench's band figures moved as well, which was not traced further.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| varactor, slow_1p14V_125C | local gains, MHz/V | 206.62, 195.52, 200.94, 215.57, 191.19 | 213.67, 205.52, 213.12, 221.69, 185.87 |
| varactor, slow_1p14V_125C | gain_ratio | 1.1275 | 1.1928 |
| varactor, typ_1p20V_25C | gain_ratio | 1.2158 | 1.2353 |
| varactor, fast_1p26V_m40C | gain_ratio | 1.2071 | 1.1661 |
| tune, slow_1p14V_125C | gain_0p80 low, centre, high, MHz/V | 146.10, 140.79, 135.04 | 151.49, 148.11, 131.28 |
| tune, slow_1p14V_125C | gain_1p00 low, centre, high, MHz/V | 213.39, 210.62, 194.29 | 219.86, 220.48, 189.71 |
| tune, slow_1p14V_125C | fmin_ghz, fmax_ghz | 0.39417, 1.1964 | 0.39378, 1.1991 |
| tune, slow_1p14V_125C | overlap_pct, worst pair | 152.33 | 175.72 |
| tune, slow_1p14V_125C | band_step_max_pct, band_step_min_pct | 2.601, 0.576 | 2.585, 0.709 |
| startup, slow_1p14V_125C | startup_us, mode_deg | 0.50535, 30.004 | 0.50649, 30.004 |
| loop, typ_1p20V_25C | lock_error_ns, model_error_pct | 0.1016, 10.12 | 0.1203, 12.79 |
| loop, typ_1p20V_25C | power_mw, start_kvco_mhz_per_v | 11.5108, 175.70 | 11.7084, 179.13 |
| loop, slow_1p14V_125C | lock_error_ns, model_error_pct | 0.2190, 9.67 | 0.2160, 7.31 |
| loop, fast_1p26V_m40C | lock_error_ns, model_error_pct | 0.0863, 15.38 | 0.1608, 4.11 |

The loop bench's figures before the change at slow and fast are those of the clean-clone CI run of b43c3db, whose benches are those of 283b58a and whose typical figures the run before the change repeated exactly.
