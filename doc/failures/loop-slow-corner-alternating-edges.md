# Feedback edges alternate at the slow corner

The loop bench at the slow corner (schematic, centred varactor) started 1.88 ns from lock and ended 3.40 ns off in a 32-cycle run with signoff sim, and 2.25 ns off in the 36-cycle run of CI. From the fifth cycle on, the reference-to-feedback error alternated between two values about 0.45 ns apart on every reference cycle, while vctrl moved by less than 15 mV between cycles.

With the 5-bit pump and the smaller filter the same bench (pump code 11, band 23) ended 4.7 ns off with vctrl at 1.03 V, above the window. The error grew by 0.2 to 0.4 ns a cycle and fell back by about 0.85 ns every three to five cycles, while vctrl climbed without stopping.

Two scratch runs of the loop deck traced it, each counting the rising edges of ph0 between feedback edges:

| Run | vctrl | ph0 swing | ph0 periods per feedback period |
|---|---|---|---|
| preset held, no reference, 200 ns | 0.80 V (high tap) | 0.24 to 0.79 V | 20 in every period |
| preset held, no reference, 260 ns, 4-bit pump | 0.57 V (centre tap) | not read | 20 in every period |
| loop closed, 14 cycles after the release | 0.57 to 0.82 V | 0.12 to 0.91 V | 22 in the first period, then 21, with 20 in one period of three |

The divider is set to N = 20 (P = 4) in every run. With the loop closed it counts 21 ph0 periods in most feedback periods, so the loop sees the oscillator as slow, raises vctrl and pulls the output to about 50 MHz times 20.6 (1.03 GHz). Each period of 20 ph0 periods is the fall of about 0.85 ns in the error. The oscillator itself runs as expected: with preset held at the high tap it gives 1.031 GHz. The fault therefore lies in the divider or in the ph0 edge that it receives once the pump and PFD are active, and the vctrl runaway follows from it. The earlier alternation by 0.45 ns was not traced and may come from the same miscount.

The cause inside the divider is not traced yet. The closed-loop scratch run saved ph0 and mod0 only. The next run must save f1 to f4 and mod1 to mod3 in the closed loop, to find which 2/3 cell divides by 3 without its p bit, and compare ph0's swing and edge rate with the divider_fmax bench's source.

On the merged design (split varactor, larger ring and combiner devices) the slow loop bench (pump code 20, band 26) showed no jump in any feedback period: the periods run smoothly from 20.46 ns after the release to 19.98 ns at the end. It ended 1.20 ns off for another reason, a start far from lock (see the README's loop table). Whether the larger devices removed the miscount or only moved it was not checked.
