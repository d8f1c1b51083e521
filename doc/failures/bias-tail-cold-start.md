# Tail bias slow to settle at slow, cold corners

At ss, -40 C, 1.14 V with worst-case passives, the ring tails' bias vbn_ring stayed 21 to 25 mV under its operating point for tens of microseconds after power-up, so the ring ran about 15 % slow through a calibration started 1 us after the supply. At N = 20 the band search then walked to band 0 with the target above it and set cal_fail.

## Cause

vbn_ring reaches its operating point through the 0.6 MOhm, 30 pF filter unless the timer's bypass carries it there. The bypass is a 2/0.13 um nmos from vring (about 0.49 V there) to vbn_ring, and its gate is the timer node, which starts at vdd and falls at about 0.1 V/us. At slow transistors and -40 C that leaves it too little gate drive to charge the 30 pF, so vbn_ring then crept in with the filter's time constant (about 30 us). At 1.26 V or at 125 C the same device settles vbn_ring within a millivolt in a microsecond. After a slow supply ramp the timer node never rises far enough to close the bypass at all.

The start-up bench's slow corner is at 125 C, where vbn_ring settles at once, and its crossing run at this corner read the ring's start and the step across the opening over a few microseconds, not vbn_ring's distance from its operating point over the tens of microseconds after it. Every model, loop and tune bench started from the operating point.

## Fix

The logic drives a new input of the bias cell, bias_hold, from a flip-flop that resets to 1 and follows !tracking afterwards. A 4/0.13 um nmos from vring to vbn_ring takes it on its gate, with the whole supply as drive. The filter is therefore shorted from the logic's reset until one reference cycle after the loop's release, and again from any restart, so every calibration counts the ring on its settled bias after a fast or a 100 us supply ramp. The timer's bypass stays for a ring that powers up before the logic is reset.

## Results

Settle bench (`benches/settle.py`), extracted core, run by `signoff sim` on commit 1463f7c (the "before" column on ff41cb9). It reads vbn_ring from the start of the band search (enable 1 us after a 10 ns ramp, plus the sequencer's shortest wait of 1.42 us) to the loop's release at 13 us, times the ring's tail gain from the start-up bench's gain run.

| Figure | before, slow -40 C 1.14 V | after, same | after, 12 crossings of -40/125 C and 1.14/1.26 V at tt, ss, ff |
|---|---|---|---|
| settle_pct, move through the calibration (%) | 3.80 | 0.0005 | 0.0005 at most |
| offset_mv, held value above the operating point (mV) | -21.4 | 0.15 | 0.15 to 1.41 |
| offset_pct (%) | -14.3 | 0.10 | 0.06 to 0.47 |
| release_pct, step at the release (%) | | -0.05 | -0.03 to -0.08 |

The offset is the tails' gate leakage through the filter resistor, which the loop takes up in vctrl over about 20 us after the release. Before the fix, at the three corners the bench read 0.086, 0.005 and 0.202 % (typical, slow, fast). A scratch copy of the deck with a 100 us supply ramp, the schematic bias cell and the hold following the supply, as the logic's reset drives it, put vbn_ring within 0.1 mV of its held value at the end of the ramp, and on it at enable 1 us later, at typ_1p20V_25C, ss_1p14V_m40C_wcs, ss_1p14V_125C_wcs, ff_1p26V_m40C_bcs and ff_1p14V_125C_bcs.

The start-up bench now holds the filter with the logic's reset value too, and at slow_1p14V_125C it read startup_us 0.378 and mode_deg 29.89, where the ring had not settled in its ramp run before, and 0.161 us and 29.87 deg at typical (extracted core, clean-clone CI run of afc19eb).

In the model, `model/tail_bias.sv` plays vbn_ring's distance from its operating point from a table that the model bench fits to the settle run at its corner, and the oscillator moves with the ring's tail gain. On the parameter set fitted at slow, -40 C, 1.14 V (`model/params/ss_1p14V_m40C_wcs`), with enable 1 us after power-up, a table from the cell before the fix gave cal_fail at band 0 at N = 20 and a lock in 14.16 us at N = 16 (band 5). With the fix the logic bench reads 14.70 us at N = 16 (band 11) and 14.56 us at N = 20 (band 1). The model bench's power-up cases (model on the extracted core's fits, `signoff sim` on 44fb1e4 and the same in the clean-clone CI run of afc19eb) read 13.98 and 15.84 us at typical and 14.18 and 15.98 us at slow at N = 16 and 20. At fast N = 20 locks in 15.10 us, and N = 16 sets cal_fail because its pump code passes the DAC's 31, as in the lock cases.

