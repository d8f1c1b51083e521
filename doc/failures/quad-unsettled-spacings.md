# Quad spacings read before the outputs settled

## Symptom

The quad deck of commit 22f52fb read band 14 from 12 to 20 ns after the start and bands 19 and 24 from 4.5 to 14 ns after each band step. Run by hand at typ_1p20V_25C with the same loads and the bands held 19 ns each (read 10 ns after each step), samples 1 and 2 read 2.008, 1.940, 1.881 and 2.501, 2.413, 2.389 deg in bands 14, 19 and 24, where the bench had read 2.289, 1.483, 2.175 and 2.560, 2.591, 1.801 deg. One band's error moved by up to 0.59 deg, in either direction.

## Cause

The spacings settle with two time constants of about 4 ns: the swing amplifiers' input capacitors, which the operating point charges at one instant of the ring's cycle, and the varactor gates' coupling capacitors. A band step disturbs both again. Read one ring cycle at a time in a run with the bands held 30 ns and more (sample 1, schematic), a spacing was still 0.36 deg off its held value 5 ns after a step, 0.25 deg after 8.5 ns and 0.1 deg after 12 ns. From the start it was 0.5 deg off after 14 ns. The design was not at fault.

## Fix

Each band is now read 10 ns after its step and the first from 15.5 to 24.5 ns, and the operating point puts the combined nodes at their running mean (0.375 of vdd), which took the first band from 0.5 to 0.2 deg off at 14 ns. Against runs held 30 ns, the bench's readings of samples 1 to 3 are within 0.2 deg, about the spread between two decks that differ only in the order of their lines and by 0.5 ns in the step times (one band read 2.244 and 2.480 deg). The run is 62.5 ns instead of 48, and the divider and prescalers on the phases are cut to their input cells to pay for it.

Over the 20 samples at typ_1p20V_25C (`signoff sim`, schematic) the bench of commit 24208eb read 0.820 to 4.690 deg, worst in sample 4, where that of 22f52fb had read 0.602 to 4.289 deg, also worst in sample 4 and the same as in the clean-clone CI run of 0148e3f. Sample 4 run by hand with the whole loads and the new timing read 4.783, 4.557 and 4.127 deg in bands 14, 19 and 24, and with the input-cell loads and the bands held 30 ns 4.764, 4.497 and 4.223 deg, so the row is met with about 0.2 deg to spare rather than 0.7. The bench took 11.6 CPU minutes for the 20 samples against 16.9 before (0.51 to 0.64 a sample against 0.76 to 0.91). The dummy div23_tspc stages were then cut to their clocked gates as well (commit da705a3), and the 20 samples read 0.785 to 4.775 deg, worst again in sample 4, in 0.31 to 0.40 CPU minutes a sample (`signoff sim` on four cores).

The varactor gate-bias nets still move after 40 ns (vvar_low from 0.7395 V at 4 ns to 0.7436 V at 40 ns in sample 1), the slow tail that the design review found in the oscillator's static tuning. Sample 4 held 30 ns read about 4.61 deg with the ring started about 0.53 of vdd instead of 0.5, against 4.75 deg, so the reading carries about 0.15 deg from the start state until those nets are made stiffer.
