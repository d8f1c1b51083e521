Model fits
==========

The model bench (``benches/model.py``) measures every analog block on short ngspice runs of the
schematic at its corner, writes the real-number model's parameter set from them, works out the
loop's crossover and phase margin in every band that N = 16 to 20 use, and runs the model's
closed-loop cases with that set. It reads nothing that another bench has made. Every figure that it
prints comes from the model fitted to schematic blocks at the bench's corner.

Block runs
----------

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Block
     - Run
     - Parameters
   * - Oscillator
     - One transient of the oscillator through bands 0, 21, 42 and 63 at 0.3, 0.5 and 0.7 of vdd,
       after two lead-in segments whose readings are dropped. Frequencies come from the ring's six
       phases.
     - oscillator table, control load
   * - Oscillator temperature
     - The band nearest 0.9 GHz at mid-window, one transient at each of -40, 25 and 125 C
     - temp_coefficient, temp_coefficient2
   * - Charge pump
     - Operating points at codes 0 and the top code, up and down each, with vp held at 0.3, 0.5 and
       0.7 of vdd, and at each preset tap. An .ac run gives the capacitance on vp with the wire load.
       The currents, the taps and the capacitance are three decks, each with the bias cell and only
       the pumps that it reads. Every node has a 1 TOhm shunt, because the reference ladder meets a
       zero pivot at slow_1p14V_125C
     - DC current, tap_low, tap_centre, tap_high, part of c2
   * - Pulse pairs
     - The pump bench's pulse-pair deck at codes 0 and the top code, from vp at 0.3, 0.5 and 0.7 of
       vdd, into the filter and the oscillator's control load. Pairs of 0.05 and 0.2 ns net width
       lead on either side, and both sides then stay on for the fitted reset pulse.
     - unit_current, offset_units
   * - Loop filter
     - .ac at 100 Hz and 1 MHz, with vctrl open and with vctrl held
     - r1, c1, c2, r3, c3
   * - Window comparator
     - A 20 us ramp of vctrl up and down, and an .ac run of the input with the wire load
     - window_low, window_high, part of c3
   * - PFD
     - Reference and feedback edges together at 2 and 22 ns, the real pump as the load, for 25 ns.
       The pulse is read on the second pair, after a cut at 12 ns.
     - reset_delay

The oscillator runs read only the ring's nodes and the current into vctrl, so the output buffers
and their loads stay on the phases while the dividers and prescalers are cut to their input cells,
as in the tune bench, and KLU solves them. At fast_1p26V_m40C this left every grid frequency within
0.002 % and every temperature reading unchanged to five digits, and the grid's CPU time fell from
4.48 to 2.52 minutes, each run alone on one core. The four div23_tspc input cells are then cut to
their clocked gates, one pmos and one nmos with their channels on the rails, as the prescalers are.
At typ_1p20V_25C the grid read every frequency within 14 ppm and every control load within 0.03 %
of the deck with the whole input cells, and took 52 CPU seconds against 90. A step ceiling of 40 ps
in place of 20 ps moved the grid's frequencies by up to 0.065 % with no saving, so the ceiling
stays at 20 ps.

The PFD's reading does not depend on the start phase of any divider, because both inputs come from
the same source. The cut halfway between the pairs lies 10 ns from both, and the run holds 3 ns
after the second pair, five times the reset pulse at slow_1p14V_125C, so a slower PFD fails on a
pulse that does not end rather than reading the first pair.

The output period is fitted as a line over the bank code at each control voltage, because the bank
adds node capacitance in proportion to its code. Between the measured voltages the line's offset and
slope follow the parabola through the three points, and outside the window they continue along the
end slope. The bench prints the largest departure of the four measured bands from the lines
(bank_fit_error_pct). The table is written at 0.1 to 0.9 of vdd and divided by the fitted temperature
factor at the corner's own temperature, so that it holds at 25 C. Points outside 0.3 to 0.7 of vdd
are extrapolated, not measured.

The model's c2 is the filter's C2 with the pump's output and the wire load on vp. Its c3 is the
filter's C3 with the oscillator's control load, the comparator's input and the wire load on vctrl.
The oscillator's control load is the charge that vctrl draws on its two upward steps in each band,
over the window's span, averaged over the four bands.

The pump is fitted by the charge that a pulse pair delivers, not by its DC current, because the
current sources' common drain follows vp's kick during a pulse and keeps part of the charge (see the
failure note on the pump's charge sharing). In each pulse-pair run the charge of every pair, less
that of the zero-width pair, is divided by its net width, and the mean over the four pairs is the
effective current at that code and vp. The pump's own capacitance on vp at mid-supply stands in at
every level for the charge still held on vp at the end of a pair. At each level a line over the code
gives a unit current and an offset, which are interpolated linearly in vp between the levels and held
beyond them. The parameter set takes them at mid-supply. The bench prints each run's effective
current over the DC current at the same code and vp (``fit_charge_ratio_c0_v30`` and so on) and
their extremes (fit_charge_ratio_min, fit_charge_ratio_max), next to the DC fit's unit_current_ua and
offset_units and the charge fit's charge_unit_current_ua and charge_offset_units.

A pump without preset tap inputs presets the window's centre alone. The comparator's thresholds then
stand in for the low and high taps, and the bench says so.

Crossover and margin
--------------------

For each N the band whose mid-window frequency lies nearest N times 50 MHz is taken with its two
neighbours. In each of these bands the pump code is the one that the sequencer would set from the
counts at the low and high taps, which come from the fitted oscillator through the count and code
functions of ``benches/lib/loop_gain.py``. The pump current is the effective current of that code at
the window's end. The open-loop gain of the third-order network with the half-period sampling delay
is evaluated with the local oscillator gain at 0.3 and at 0.7 of vdd. The unity-gain frequency is
found by bisection, and the phase margin is read at that frequency.

The evaluation is made for each family of cases below.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Family
     - Pump code
     - Bank and pump current
   * - ``dc``
     - As counted
     - The bank at the corner, the pump's DC current. Printed for comparison, not judged.
   * - ``charge``
     - As counted
     - The bank at the corner, the effective current
   * - ``count_error``
     - With the low tap's count one count lower and the high tap's one count higher (low gain), and
       with the reverse (high gain)
     - The bank at the corner, the effective current
   * - ``at_m40c``, ``at_125c``
     - Counted in the bank at the other end of -40 to 125 C, as counted and one count off either way
     - The bank at this end, in the band that holds the target, the effective current

One count is the least significant bit of the count function, found as its smallest rise over a
sweep of 2 % either side of the low tap's frequency, so a finer count moves the codes by less with
no change to the bench. The bank at a temperature is the fitted bank times the fitted temperature
factor there, over the factor at the corner's own temperature. The drift tracker holds the target by
stepping the band while the code stays as calibrated, so at the running end each band lies as many
bands from the target's band as it did at calibration. The charge fit of the corner is used at both
ends, because the pulse pairs are run at the corner's temperature only.

For each family the bench prints crossover_low_NAME_mhz, crossover_high_NAME_mhz and
margin_NAME_deg, each with a note that names its case. The lowest and the highest crossover and the
least margin over every family except ``dc`` are printed as the two bandwidth_mhz lines and
phase_margin_deg. The bench fails when the band nearest the target does not lie between its two tap
counts, and when a code as counted at the corner falls outside the pump's range (pump_code_n16 and
pump_code_n20 are printed first). A code one count off or calibrated at the other end is clamped to
the range, as the sequencer clamps it, and its note says so.

Model cases
-----------

With ``model/simulate.py`` present, the bench runs the lock and band_edge cases at N = 16 and 20
with the counter phase at each of the prescaler's 8 states and prints the slowest as lock_us, then
the temperature ramp, which prints drift_slips, drift_lost, drift_recover_us and drift_band_steps.
The cases run at a fixed step of 1 ns (see the model page). A band_edge run that finds no
temperature from -40 to 125 C at which the target lies halfway between two bands has nothing to
lock. The bench leaves it out of lock_us, says so in a note and counts it in band_edge_without_edge,
so a flat oscillator reads neither as a pass nor as a failure. The ramp starts at the end of the
range from which the fitted temperature factor moves furthest, so that it steps the band at every
corner. With ``model/noise_budget.py`` present it prints jitter_ps from its estimate. The budget takes the effective current of
the code at N = 20 at mid-supply as its Icp. It picks its own pump noise run's code from that current
and its 8.2 uA unit, which puts the run some codes below the calibrated code, and scales the noise to
the current. A part that is
missing prints a note and no figure.

Run order
---------

Each ngspice run has its own folder, and no more runs go at once than the bench has cores. The
three pump decks and the comparator, filter and PFD runs start side by side with the oscillator grid. The six
pulse-pair runs follow side by side once the PFD's reset pulse is read. The grid is one
deck, because a reading depends on the segments before it. A trial that split it into two decks of
two bands, each with its own lead-in, read band 42 0.04 % low at typical. That moved a sequencer
count, so the bandwidth figures became 1.843 and 2.484 MHz (1.757 and 2.523 from the single deck)
and five model cases failed their checks.

Once the grid and the pulse pairs are read, the three temperature runs go side by side. The noise
budget needs only the calibrated loop and the charge fit, so it starts at the same time in a thread of its own and runs beside the
temperature runs and the model cases. Its own runs go side by side where they can: the pump's noise,
the reference ring run and the kicked ring run, whose kicks are planned from the fitted frequency,
then the frozen and biased points and the two vbn steps. The model cases share the compiled
testbench and run side by side, each with its own log, the 330 us ramp first.

The CPU time is the measure, because on one core the runs follow one another. The decks of the
model bench at typ_1p20V_25C, each run again alone on one core, took these CPU seconds before and
after the divider cells were cut to their gates, the pump's deck was split, the PFD's lead was
shortened and the noise budget's step was raised to 15 ps (commits 22f52fb and 8b44481):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run at typ_1p20V_25C
     - 22f52fb
     - 8b44481
   * - Oscillator grid (202 ns)
     - 90.6
     - 53.5
   * - Temperature runs at -40, 25 and 125 C (30 ns each)
     - 16.2, 14.6, 16.1
     - 10.6, 9.1, 8.6
   * - Reference and kicked ring runs (175 ns)
     - 68.5, 71.8
     - 55.5, 58.8
   * - vbn steps (50 ns each)
     - 21.3, 20.6
     - 16.8, 14.8
   * - Pump operating points and .ac
     - 29.2, one deck
     - 6.9, 1.3 and 0.7, three decks
   * - PFD
     - 10.6 (33 ns)
     - 8.1 (25 ns)
   * - Pulse pairs, six runs
     - 22.1
     - 22.2
   * - Frozen and biased points, pump noise, comparator, filter
     - 7.7
     - 7.7
   * - Model cases in Icarus: the drift ramp, 32 lock and band_edge runs
     - 18.1, 21.9
     - not run again

The noise budget's ring runs are still the largest part. Their length is set by the 24 kicks two
ring cycles apart, and the reference run cannot be cut short and extended by its period, because
its period falls by 3 ps over the run as the varactor bias settles (2.967 to 2.964 ns at typical),
which the difference with the kicked run removes.

The bench at each corner, run by ``signoff sim`` on two cores of a machine shared with other runs:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench run, commit
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - CPU minutes, clean-clone CI run of 0148e3f on eight cores
     - 10.71
     - 10.00
     - 11.21
   * - CPU minutes, 22f52fb, signoff sim alone
     - 7.69
     - not run
     - not run
   * - CPU minutes, 8b44481, signoff sim alone
     - 5.40
     - 4.89
     - 5.74
   * - Wall minutes on two cores, 8b44481
     - 3.21
     - 2.84
     - 3.45

The CPU minutes are the bench's model_cpu_min, the CPU time of every ngspice, iverilog and vvp run.
A run beside the other benches of CI reads 10 to 40 % higher than the same run alone. The runs of
8b44481 gave the rows' figures of the clean-clone CI run of 0148e3f to the digits that the results
table of the README shows, except jitter_ps:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, 0148e3f in CI and 8b44481
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - lock_us
     - 16.199, 16.199
     - 17.119, 17.119
     - 17.779, 17.779
   * - bandwidth_mhz, lowest and highest
     - 1.693, 2.169 and 1.6927, 2.1698
     - 1.613, 2.300 and 1.6129, 2.2994
     - 1.672, 2.063 and 1.6722, 2.0629
   * - phase_margin_deg
     - 61.33, 61.323
     - 60.22, 60.220
     - 61.07, 61.071
   * - jitter_ps (estimate)
     - 2.635, 2.626
     - 4.584, 4.587
     - 2.385, 2.380
   * - drift_slips, drift_lost, drift_recover_us
     - 0, 0, 0.079 and 0, 0, 0.0792
     - 0, 0, 0.101 and 0, 0, 0.1010
     - 0, 0, 0.059 and 0, 0, 0.0591
   * - model_case_failures, 8b44481
     - 0
     - 0
     - 0

Parameter sets
--------------

The set goes to ``params/`` in the run folder as ``plusargs.txt`` (a ``+name=value`` a line) and
``osc_table.txt``. narrow_window, wide_window and divider_delay are not fitted, so the model uses
its defaults for them. base_capacitance is the bank fit's offset over its slope at the centre tap,
band 0's total capacitance in bank steps, which the logic's drift tracker needs for its pump code
(the logic document, section Drift tracker). The bench prints it with the other figures. The sets in ``model/params/`` that the logic bench reads are written by hand
outside CI::

    python3 benches/model.py --write-params model/params/typ_1p20V_25C

The folder's name selects the corner. This mode builds its own corner header from the limits file,
runs the same block fits and writes the set there, without the model cases.

Results
-------

The bench was run by ``signoff sim`` at each corner, typical on commit 77f25fb and slow and fast on
ddc76d0, which differ only in one repeated operating point of the pump. The bench of 0ced2e9, which
adds a check on the count of pulse-pair logs, gave every figure of the table again at typical, in
10.63 CPU minutes alone on one core. Every figure comes from the
model fitted to the schematic blocks at that corner, and jitter_ps is an estimate of the noise budget.
The block fits that the charge fit leaves alone (the filter, the comparators, the PFD, the oscillator
and its temperature) read the same as in the run of cb64cc0 before it to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - unit_current (uA), offset_units, DC fit
     - 8.1460, 6.092
     - 6.9187, 6.151
     - 9.5732, 6.074
   * - R1 (kOhm), C1 (pF)
     - 11.9913, 39.0343
     - 13.4044, 42.9472
     - 10.7399, 35.1297
   * - C2, C3 of the filter (pF)
     - 0.3238, 0.3510
     - 0.3558, 0.3860
     - 0.2919, 0.3162
   * - control load of the oscillator (pF)
     - 0.3985
     - 0.3778
     - 0.4343
   * - reset_delay (ps)
     - 426.83
     - 596.62
     - 311.90
   * - temperature band, -40, 25 and 125 C (GHz)
     - 18, 0.91037, 0.90679, 0.96682
     - 10, 0.82074, 0.82493, 0.89578
     - 41, 0.89942, 0.88746, 0.92737
   * - temp_coefficient (ppm/K), temp_coefficient2 (ppm/K^2)
     - 223.956, 4.37985
     - 385.694, 4.73260
     - 51.580, 3.98114
   * - charge_unit_current_ua, charge_offset_units
     - 5.7657, 5.316
     - 5.2313, 5.304
     - 6.0674, 5.692
   * - fit_charge_ratio_min, fit_charge_ratio_max
     - 0.6177, 0.7863
     - 0.6520, 0.8019
     - 0.5939, 0.7992
   * - pump code at N = 16 and 20
     - 14, 11
     - 12, 8
     - 20, 16
   * - counts across the window at N = 16 and 20
     - 17, 26
     - 19, 30
     - 13, 20
   * - lowest and highest crossover (MHz), least margin (deg): DC current
     - 1.7479, 2.5111, 59.47
     - 1.7075, 2.5039, 58.79
     - 1.8680, 2.4936, 59.45
   * - lowest and highest crossover (MHz), least margin (deg): charge, as counted
     - 1.2981, 1.6236, 63.33
     - 1.3058, 1.6988, 63.72
     - 1.3532, 1.5450, 61.26
   * - lowest and highest crossover (MHz), least margin (deg): charge, one count off
     - 1.1829, 1.7587, 62.99
     - 1.1759, 1.9166, 62.61
     - 1.2007, 1.6980, 60.50
   * - lowest and highest crossover (MHz), least margin (deg): at -40 C, calibrated at 125 C
     - 1.2450, 1.9077, 62.48
     - 1.3268, 2.0186, 62.02
     - 1.2270, 1.7851, 60.66
   * - lowest and highest crossover (MHz), least margin (deg): at 125 C, calibrated at -40 C
     - 1.1289, 1.6795, 62.89
     - 1.1104, 1.6988, 63.72
     - 1.1682, 1.6422, 60.27
   * - bandwidth_mhz, lowest and highest
     - 1.1289, 1.9077
     - 1.1104, 2.0186
     - 1.1682, 1.7851
   * - phase_margin_deg
     - 62.479
     - 62.018
     - 60.273
   * - lock_us
     - 17.6790
     - 19.4590
     - 19.9590
   * - band_edge_without_edge, model_case_failures
     - 0, 0
     - 0, 0
     - 0, 0
   * - drift_slips, drift_lost, drift_recover_us, drift_band_steps
     - 0, 0, 0.11891, 2
     - 0, 0, 0.121252, 3
     - 0, 0, 0.0788588, 1
   * - jitter_ps (estimate)
     - 2.9451
     - 5.2023
     - 2.8320
   * - model_cpu_min
     - 10.83
     - 11.10
     - 11.73

The pulse pairs deliver 0.59 to 0.80 of the pump's DC current over both ends of the code and 0.3 to
0.7 of vdd, so with the codes as counted the crossover falls by about a quarter from the DC current's
at every corner, and the lowest reads 1.30 to 1.35 MHz. One count of error in each window, at the
present 128-cycle count of 13 to 30 counts across the window, takes the lowest crossover to 1.18 to
1.20 MHz and raises the highest to 1.70 to 1.92 MHz. A loop calibrated at -40 C and run at 125 C
reaches 1.11 to 1.17 MHz, which sets the lower bandwidth_mhz at every corner, and one calibrated at
125 C and run at -40 C gives the higher one at typical and slow (1.91 and 2.02 MHz). bandwidth_mhz
therefore misses the specification's 1.5 MHz floor at the three corners (see the failure note on the
crossover with the pump at its charge per pulse). The least margin rises to 60.3 to 62.5 deg, because
the crossover moves away from the filter's poles. At fast it lies at the lowest crossover, where the
zero near 0.34 MHz takes its share.

The model cases run with the charge fit's unit current and offset, so the model's loop has the lower
gain too. lock_us fell to 17.68 and 19.46 us at typical and slow and rose to 19.96 us at fast
(band_edge at N = 16, counter phase 5), 0.04 us under the specification's 20 us. Every band_edge run
found an edge and every case passed its checks. The jitter estimate rose by 0.4 to 0.7 ps with the
lower loop gain.

The pulse-pair runs take about 5.5 CPU seconds each (typical, run alone), 33 s for the six, and the
pump's operating points at 0.3 and 0.7 of vdd add a few seconds. The PFD run was shortened from 53 to
33 ns, because the pulse at 30 ns read the same as the one at 50 ns to 1e-7 at slow (and later to
25 ns with the pairs at 2 and 22 ns). The bench still took 10.6 to 11.7 CPU minutes, over the aim of 9
(4.9 to 5.7 after the cuts in the section Run order), and its longest chain on eight cores (the grid,
the pulse pairs, the noise budget's ring runs and its vbn steps) stays near 5 minutes against the aim
of 4. The noise budget's ring runs (about 4.5 CPU minutes) and the oscillator grid (about 2.5) hold
most of it. The typical run shared its core with the loop bench for most of its time, and the slow
run with a trial oscillator deck for about 2 minutes. A grid split into a deck of bands 0 and 21 and
a deck of bands 42 and 63, the second led in by band 21 at 0.5 and 0.7 of vdd as in the single deck,
would shorten the chain by about a minute, but at typical it read band 42 at 0.3 of vdd 0.033 % away
from the single deck and the other five points by up to 0.021 %, enough to move a count, so the grid
stays one deck.

Planted fault
-------------

``tests/faults/filter_r1_double.patch`` draws the four R1 segments 23.1 um long in place of 11.4 um,
which doubles R1 (24.0 kOhm fitted at typical). The crossover rises by a factor of about 1.6, not 2,
because R1 brings the poles that it forms with C2 and with the R3 and C3 branch down towards the
crossover. At 4.26 MHz the filter then lags by 40 deg against 21 deg at 2.6 MHz unfaulted, and the
half-period delay adds 15 deg, so the fault is held to the phase_margin row. The model bench was run
by ``signoff sim`` on a copy of the design with the patch applied:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - bandwidth_mhz, lowest and highest
     - phase_margin_deg
     - Unfaulted phase_margin_deg
   * - typ_1p20V_25C
     - 2.85, 4.25
     - 34.8
     - 59.4
   * - slow_1p14V_125C
     - 3.17, 3.90
     - 34.3
     - 59.8
   * - fast_1p26V_m40C
     - 2.84, 4.60
     - 35.0
     - 58.5

Bandwidth under the fault is missed at the fast corner only, while the margin is missed at all three,
where it is met without the fault.

With its runs side by side, the bench on a patched copy at typical gave 24.01 kOhm, bandwidth_mhz
of 3.07 and 4.12 and phase_margin_deg of 35.2, so the fault still fails phase_margin.

The bench of commit cb64cc0 was run by ``signoff sim`` at fast_1p26V_m40C on a copy of that commit
with the patch applied and ``make netlists`` run. It gave R1 of 21.46 kOhm (10.74 unfaulted),
bandwidth_mhz of 3.28 and 4.19 (1.87 and 2.49) and phase_margin_deg of 37.9 (59.4), with every
model case passing, so the fault fails phase_margin at fast as well.

With the pump at its charge per pulse, the bench of commit 450f986 was run by ``signoff sim`` at
typ_1p20V_25C on a copy with the patch applied and ``make netlists`` run. It gave R1 of 24.01 kOhm,
bandwidth_mhz of 2.03 and 3.24 and phase_margin_deg of 44.2 (62.5 unfaulted), the least margin from
a loop calibrated at 125 C and run at -40 C. With the codes as counted at the corner the margin read
48.7 deg. Six model cases failed their checks, and the bench took 9.98 CPU minutes alone on one
core. The fault therefore still fails phase_margin, while bandwidth_mhz, which misses unfaulted,
lies inside its range under the fault. Slow and fast were not run with the patch.

The bench of commits 22f52fb and 8b44481 was run by ``signoff sim`` at typ_1p20V_25C on copies with
the patch applied and ``make netlists`` run. Both fitted R1 at 24.01 kOhm and read bandwidth_mhz of
2.947 and 3.604 and lock_us of 16.68, with 19 model cases failing their checks. phase_margin_deg
read 40.395 and 40.390 deg, the least margin at -40 C after calibration at 125 C, in N = 19 and
band 16 at 0.7 of vdd, so the fault still fails phase_margin after the cuts. The bench took 7.62 and
5.29 CPU minutes.
