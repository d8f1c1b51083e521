# Quadrature, attempt 3

The design holds the split varactor and the combiner and amplifier sizes of the second attempt. Once every oscillator deck had the loop deck's shunt (the quad deck at 100 Mohm, see the failure note on oscillator decks that ran fast against the loop), the quad bench at the typical corner (schematic, 20 mismatch samples) gave 1.40 to 7.45 deg with every sample converging. Sample 4 read 7.45 deg and sample 2 read 5.44 deg, and every other sample was below 4.3 deg. This attempt tried one more sizing step on those two samples.

## Trials

Each trial is the quad deck of sample 4 or sample 2, with the same mismatch draws and the netlist of the named blocks changed. Every change doubles the gate area, so each threshold spread falls by the square root of 2. The combiner and amplifier devices were made twice as wide, together with the loads they drive. The ring devices were made longer and wider by the square root of 2, so that their strength stays the same. The figure is the one the bench takes, the worst departure over the bands that fall inside 0.80 to 1.00 GHz.

| Trial | Change | Sample 4 | Sample 2 | Band 28, sample 4 |
|---|---|---|---|---|
| design | none | 7.45 deg | 5.44 deg | 0.992 GHz |
| T1 | combiner inverters 12 and 6/0.13 um, its load 2.4 and 1.2/0.13 um, first amplifier stage 16 and 8/0.2 um, CC1 14 by 14 um | 6.04 deg | 5.35 deg | 0.952 GHz |
| T2 | ring pmos loads 5.66/0.37 um and coupling pair 4.24/0.37 um | 7.63 deg | 4.09 deg | 0.908 GHz |
| T3 | T1 and T2 together | 4.59 deg | 3.39 deg | 0.874 GHz |
| T4 | T1 and the ring input pair at 50.4/0.56 um | 6.18 deg | 5.84 deg | 0.777 GHz |

Only T3 brought both samples under 5 deg. Neither group alone was enough, so the error of these samples comes from the ring's loads and the combiner and amplifier in comparable shares. A larger input pair (T4) slowed the ring by a fifth and did not help.

## Whole run

T3 was then run in the quad bench at the typical corner with all 20 samples (schematic, signoff sim, on a scratch copy of the design with the T3 sizes drawn into the ring stage, combiner and swing amplifier schematics). Every sample converged.

| Run | Samples | Worst | Spread | Above 5 deg |
|---|---|---|---|---|
| design | 20 | 7.45 deg (sample 4) | 1.40 to 7.45 deg | 2 |
| T3 | 20 | 4.59 deg (sample 4) | 1.15 to 4.59 deg | 0 |

Each T3 sample took about 1.1 CPU minutes.

## Cost

T3 adds ring node capacitance, so band 28 moves from 0.99 to 0.87 GHz at typical. The sizes are not in the design yet, because the tune and varactor benches at the three corners, the loop bench and the power figure must be rerun with them first. The tune, varactor and loop benches were not run with T3.
