# Transistor run drifted away from the settled state

The first two-run loop bench at typical (schematic) fitted the behavioural oscillator to the start deck alone: band 28, 0.9625, 0.9952, 1.0003 and 1.0297 GHz at 0.36, 0.60, 0.626 and 0.84 V, a control load of 0.352 pF. The settling run locked at vctrl 0.6225 V (lock_error_ns 0.124 over the last 20 of 150 cycles). The transistor run started from that state by .ic and with its reference on the pre-run's feedback edge, but its feedback edge then fell behind by about 0.6 ns a cycle, reached 2.8 ns after ten cycles, and vctrl rose to 0.96 V. Inside the loop deck the oscillator ran near 0.965 GHz at the vctrl for which the start deck read 1.0 GHz.

This is the offset of about 3.5 % between the start deck and the loop deck that the note on the loop starting far from lock describes. A trial that put a 1 GOhm shunt in the start deck gave the same frequencies to 0.01 %, but whether the deck's own 10 MOhm line still applied in that trial was not checked. The offset was later traced to that shunt, which loaded the varactor gate bias (see the note on oscillator decks that ran fast against the loop), and the oscillator deck now uses 1 GOhm.

The bench now reads the oscillator inside the transistor loop deck as well. A 70 ns run of the whole IP with preset held and the filter started at the start point gives the output frequency and vctrl there, and the fitted table is scaled by the ratio of that frequency to the table's at the same vctrl. The ratio is printed as loop_offset_pct, and it read -3.25 % at typical, -1.67 % at slow and -3.46 % at fast. With it the transistor runs stayed within 0.3 ns of their start over the cycles before the step, and the count and the sign of the correction came out right at every corner. With the shunt fixed the ratio should come out near one, and the scaling is kept as a guard.

One more difference between the decks was seen. In the start deck (band 28, typical, 10 MOhm or 1 GOhm shunt) the feedback divider gave an edge every 12 output periods, where its code asks for 20, while the same divider counted 20 in the divider fit and in the transistor loop. Its input and internal nodes therefore switch in another pattern in the start deck, and this is worth a look when the offset is traced.
