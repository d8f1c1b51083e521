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
     - Operating points at codes 0 and the top code, up and down each, with vp held at mid-supply,
       and at each preset tap. An .ac run gives the capacitance on vp with the wire load. Every node
       has a 1 TOhm shunt, because the reference ladder meets a zero pivot at slow_1p14V_125C
     - unit_current, offset_units, tap_low, tap_centre, tap_high, part of c2
   * - Loop filter
     - .ac at 100 Hz and 1 MHz, with vctrl open and with vctrl held
     - r1, c1, c2, r3, c3
   * - Window comparator
     - A 20 us ramp of vctrl up and down, and an .ac run of the input with the wire load
     - window_low, window_high, part of c3
   * - PFD
     - Reference and feedback edges together, the real pump as the load, for 53 ns. The pulse is
       read on the edges at 50 ns.
     - reset_delay

The oscillator runs read only the ring's nodes and the current into vctrl, so the output buffers
and their loads stay on the phases while the dividers and prescalers are cut to their input cells,
as in the tune bench, and KLU solves them. At fast_1p26V_m40C this left every grid frequency within
0.002 % and every temperature reading unchanged to five digits, and the grid's CPU time fell from
5.1 to 2.9 minutes.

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

A pump without preset tap inputs presets the window's centre alone. The comparator's thresholds then
stand in for the low and high taps, and the bench says so.

Crossover and margin
--------------------

For each N the band whose mid-window frequency lies nearest N times 50 MHz is taken with its two
neighbours. In each of these bands the pump code is the one that the sequencer would set: the counts
of a 128-cycle window at the low and high taps come from the fitted oscillator and are floored, the
units are 21.5 N over their difference, rounded half up, and the code is the units less 6, which the
five-bit pump takes from 0 to 31. The pump current is the code plus the measured offset, times the
measured unit current. The open-loop gain of
the third-order network with the half-period sampling delay is then evaluated with the local
oscillator gain at 0.3 and at 0.7 of vdd. The unity-gain frequency is found by bisection, and the
phase margin is read at that frequency.

The bench prints the lowest and the highest crossover as two bandwidth_mhz lines and the lowest
margin as phase_margin_deg. It fails when the band nearest the target does not lie between its two
tap counts, and when a code falls outside the pump's range (pump_code_n16 and pump_code_n20 are
printed first).

Model cases
-----------

With ``model/simulate.py`` present, the bench runs the lock and band_edge cases at N = 16 and 20
with the counter phase at each of the prescaler's 8 states and prints the slowest as lock_us, then
the temperature ramp, which prints drift_slips, drift_lost, drift_recover_us and drift_band_steps.
The cases run at a fixed step of 0.5 ns (see the model page). A band_edge run that finds no
temperature from -40 to 125 C at which the target lies halfway between two bands has nothing to
lock. The bench leaves it out of lock_us, says so in a note and counts it in band_edge_without_edge,
so a flat oscillator reads neither as a pass nor as a failure. The ramp starts at the end of the
range from which the fitted temperature factor moves furthest, so that it steps the band at every
corner. With ``model/noise_budget.py`` present it prints jitter_ps from its estimate. A part that is
missing prints a note and no figure.

Run order
---------

Each ngspice run has its own folder, and no more runs go at once than the bench has cores. The
pump, comparator, filter and PFD runs start side by side with the oscillator grid. The grid is one
deck, because a reading depends on the segments before it. A trial that split it into two decks of
two bands, each with its own lead-in, read band 42 0.04 % low at typical. That moved a sequencer
count, so the bandwidth figures became 1.843 and 2.484 MHz (1.757 and 2.523 from the single deck)
and five model cases failed their checks.

Once the grid is read, the three temperature runs go side by side. The noise budget needs only the
calibrated loop, so it starts at the same time in a thread of its own and runs beside the
temperature runs and the model cases. Its own runs go side by side where they can: the pump's noise
with the reference ring run, then the kicked ring, the frozen and biased points and the two vbn
steps. The model cases share the compiled testbench and run side by side, each with its own log.

The bench was run by ``signoff sim`` on one core, where its runs follow one another and the CPU
time is the measure. At typical the bench before this change, run alone, spent these CPU minutes:
the oscillator grid 3.08, the temperature runs 0.51 to 0.54 each, the pump 0.30, the PFD 0.40 (0.29
now that it stops at 53 ns), the comparator 0.03, the model cases 1.76 in all, and the noise budget
3.93, of which the reference ring run took 1.47, the kicked ring run 1.48 and the two vbn steps
0.45 and 0.43. On eight cores the longest chain is the grid followed by the reference and kicked
ring runs, and the wall time below is that chain.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model bench (figures from the model fitted to schematic blocks)
     - typ_1p20V_25C, before
     - typ_1p20V_25C, side by side, cells of 16c5ea3
     - fast_1p26V_m40C, before
     - fast_1p26V_m40C, side by side, cells of 16c5ea3
   * - bandwidth_mhz, lowest and highest
     - 1.7574, 2.5228
     - not run
     - 1.8677, 2.3439
     - 1.8677, 2.3439
   * - phase_margin_deg, lock_us
     - 59.426, 17.7790
     - not run
     - 60.093, 17.5790
     - 60.093, 17.5790
   * - jitter_ps (estimate), drift_recover_us, model_case_failures
     - 3.1943, 0.101064, 0
     - not run
     - 2.9055, 0.0806925, 1
     - 2.9055, 0.0806925, 1
   * - CPU minutes
     - 11.09 (12.52 in the CI run)
     - not run
     - 12.55 (CI run)
     - 12.74
   * - Wall minutes on eight cores
     - 11.2
     - about 6.1
     - 12.6
     - about 7.5

The figures before the change at typical come from a run of the previous bench on one core, those at
fast from the clean-clone CI run of bf0496d. Every figure at fast reads the same with the runs side
by side, because the decks and their order inside each run are unchanged. The final bench was
not run at typical. In the trial with the split grid there, bands 0 and 21 and the pump, comparator,
filter and PFD fits read exactly as before. The CPU time
did not fall, because every run is still made and the noise budget (3.9 minutes) and the model
cases (1.8 minutes) are fixed by their methods, so the bench stays above 9 CPU minutes a corner. The
fast run shared the machine with other benches, which raises its CPU time by a few percent.

Parameter sets
--------------

The set goes to ``params/`` in the run folder as ``plusargs.txt`` (a ``+name=value`` a line) and
``osc_table.txt``. narrow_window, wide_window and divider_delay are not fitted, so the model uses
its defaults for them. The sets in ``model/params/`` that the logic bench reads are written by hand
outside CI::

    python3 benches/model.py --write-params model/params/typ_1p20V_25C

The folder's name selects the corner. This mode builds its own corner header from the limits file,
runs the same block fits and writes the set there, without the model cases.

Results
-------

The bench was run by ``signoff sim`` at each corner on the 5-bit pump and the filter of the loop
dynamics plan, on a copy whose ring tails still took the unfiltered bias, so its jitter and drift
figures are those of that copy. Every figure comes from the model fitted to the schematic blocks at
that corner. The figures of the design as it stands, from the clean-clone CI run of bf0496d, are in
the README's results table (jitter 2.8 to 3.2 ps, no slip at any corner).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - unit_current (uA), offset_units
     - 8.146, 6.09
     - 6.953, 6.15
     - 9.553, 6.07
   * - unit current times R1 over vdd
     - 0.0814
     - 0.0818
     - 0.0814
   * - R1 (kOhm), C1 (pF)
     - 11.99, 39.03
     - 13.40, 42.95
     - 10.74, 35.13
   * - C2, C3 of the filter (pF)
     - 0.324, 0.351
     - 0.356, 0.386
     - 0.292, 0.316
   * - control load of the oscillator (pF)
     - 0.357
     - 0.333
     - 0.397
   * - reset_delay (ps)
     - 427
     - 597
     - 312
   * - pump code at N = 16 and 20
     - 20, 14
     - 25, 19
     - 20, 14
   * - bandwidth_mhz, lowest and highest
     - 1.61, 2.60
     - 1.87, 2.43
     - 1.58, 2.78
   * - phase_margin_deg
     - 59.4
     - 59.8
     - 58.5
   * - lock_us
     - 18.06
     - 17.58
     - 16.58
   * - drift_slips, drift_lost, drift_recover_us
     - 0, 0, 0.101
     - 0, 0, 0.101
     - 11, 1, 37.3
   * - jitter_ps
     - 44.0
     - 21.1
     - 38.2
   * - model_cpu_min
     - 12.7
     - 11.1
     - 14.3

Each temperature run is 30 ns long and read over its last 10 ns. An earlier run of the bench with
40 ns runs gave the same figures except the temperature coefficients (2520, 2539 and 2349 ppm/K),
drift_recover_us (0.121 at typical and slow) and the fast corner's ramp (6 slips, 31.9 us), and took
13.5, 10.6 and 12.8 CPU minutes, each run alone. The slow and fast runs of the table ran side by
side on a machine shared with other runs.

At every corner the lowest crossover lies at the window's low end and the highest, with the least
margin, at its high end, in the bands that N = 16 and 17 use. The lock case at slow misses the testbench's check of 100 ppm after the lock
flag (124 ppm at N = 20), and the temperature ramp at fast slips. Both have failure notes.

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
