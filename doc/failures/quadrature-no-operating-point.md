# Mismatch samples with no operating point

## Symptom

In the quad bench at the typical corner, some mismatch samples stopped before the transient with gmin stepping and source stepping both failed and every node voltage at nan, vctrl and vdd included. The failing samples changed with the design and the deck's shunt: samples 2, 4 and 7 with earlier sizings, sample 4 at a 1 Gohm shunt, and sample 16 with the third quadrature sizing and the re-centred bank (transient op, trouble with node xvco.ring180). The samples that did converge needed dynamic gmin stepping, and the operating point alone took 9.3 CPU seconds in sample 2 and 41 before failing in sample 16.

## Cause

The swing amplifiers are self-biased through their feedback resistors, so at the operating point their output inverters sit near their trip point and the four phases rest between the rails. In the operating point of sample 2 they were at 0.41, 0.43, 0.70 and 0.60 V. The phases clock the feedback divider, the three dummy div23_tspc cells and the four prescalers. With the clock between the rails every TSPC stage conducts at once, so the loop of each divider and prescaler (output back to its first stage) closes as a chain of inverting stages with high gain. That loop has several solutions, some of them on very steep device curves, and the gmin and source stepping of ngspice can step into one where a device evaluation gives nan. The mismatch draw only decides which sample lands there.

Earlier, the same deck of sample 2 converged once the dividers and prescalers were taken out, and it failed with the ring's initial condition removed as well, so the ring's start pattern is not the cause. A shunt on every node made the loops softer and helped some samples, which is why the quad deck ran at 100 Mohm. That shunt loads the varactor gate bias, and it fixed the symptom of one sample at a time without removing the cause.

## Fix

The quad deck now holds the four phases at the rails for the operating point (ph0 and ph90 at vdd, ph180 and ph270 at ground) with a second .ic line, and releases them at time zero together with the ring. Either clock level opens each TSPC loop, so the stages downstream of the phases have a single solution. The hold sits after the amplifiers' self-biased stages, so their bias points and the ring are as before, and the four clock outputs run in order from about 2 ns into the 20 ns first segment (sample 1). The design is unchanged.

The hold is an option of the oscillator deck that only the quad bench sets. The decks of the tune (band chunks), range, varactor, loop (start-band probe) and model (oscillator fit) benches were written before and after the change at typical and are the same byte for byte.

| Operating point, scratch quad deck of 768b1cb (0.2 ns transient, typical, schematic) | Converged | CPU seconds |
|---|---|---|
| sample 16, 100 Mohm, phases free | no | 41 |
| sample 2, 100 Mohm, phases free | yes, with gmin stepping | 9.3 |
| samples 1 to 20, 100 Mohm, phases held | every sample | 3.4 to 4.6 |
| samples 2, 4, 7 and 16, 1 Gohm, phases held | every sample | 3.6 to 4.1 |

With the phases held the quad deck no longer needs its own shunt, so it is back at the 1 Gohm of the other oscillator decks. The 100 Mohm shunt had slowed the ring by 12 % at typical (see the failure note on oscillator decks that ran fast against the loop). The quad bench at typ_1p20V_25C (schematic, `signoff sim` of commit 85e6e9e, 20 samples) then found the operating point in every sample, in 0.71 to 0.82 CPU minutes a sample and 15.1 in all, against 1.18 a sample before. Its figures are in the fifth quadrature attempt record.
