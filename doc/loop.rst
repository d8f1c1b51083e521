Closed-loop bench
=================

The loop bench (``benches/loop.py``) judges the closed loop at N = 20 at one corner. The whole
transistor loop would need more than 30 CPU minutes a corner to settle from its start, so the bench
uses two runs in its place. The settling run has the PFD, charge pump, loop filter, window
comparators and bias cell as schematic transistors, with a behavioural oscillator and divider fitted
at the same corner. It starts from preset with a 2 ns phase error and gives the lock figures. The
transistor run has the whole schematic IP (``spice/anitri.sp``), starts in lock from the settling
run's end state and shows the divider's count and the sign of the correction of a phase step. A
linear model of the same loop is then run on the same step and compared with the transistor run.
Every figure comes from block and loop runs made inside the bench at its corner.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Content
   * - Start point
     - The band nearest 1.0 GHz and its control voltage for 1.0 GHz, from two short runs of the
       oscillator deck, and the pump code for a 2.2 MHz crossover from the local gain there.
   * - Oscillator fit
     - The oscillator deck in the start band at the control voltage for 1.0 GHz and at 0.3, 0.5 and
       0.7 of vdd. Frequencies come from the ring's six phases, and the control load is the charge
       drawn on each vctrl ramp over 6 ns. The oscillator decks of the start point and the fit carry
       the tune bench's ring loads: each output buffer cut to its first inverter and the dividers
       and prescalers to their clocked gates.
   * - Divider fit
     - The feedback divider at N = 20 driven at 1.0 GHz through a kit buffer for 81 ns at a 20 ps
       largest step, giving its delay from the input edge on its edges after 20 ns and its count
       between them. The run holds three feedback periods after 20 ns, so it reads three edges or
       more at any start phase of the divider. A kit buffer behind an edge shaped like the
       behavioural divider's, with the PFD and wire load of fb_clk, gives the buffer's own delay.
   * - Loop offset
     - The whole IP for 70 ns with preset held on the centre tap and the filter started at the start
       point. Its output frequency over the table's at the same vctrl scales the table
       (loop_offset_pct). Its first feedback edge after 45 ns places the transistor run's reference.
   * - Settling
     - A 70 ns pre-run finds the feedback edge. The reference then leads it by 2 ns, preset is
       released 5 ns before the first reference edge, and the loop runs for 100 reference cycles.
   * - Transistor
     - The whole IP with vctrl, vp and the filter's inner nodes set by .ic to the settling run's
       end, preset on the tap nearest that vctrl, and the reference placed on the loop offset run's
       feedback edge, less the settled static error. Ten reference cycles follow the release, and
       from the fourth reference edge on every edge comes 0.5 ns early.
   * - Model
     - The pump bench's pulse pairs at the code in use from the settled vp (0.05, 0.2 and 0.5 ns net
       width on either side, both sides then on for 0.4 ns), and in the same deck the DC currents at
       the settled vp and the capacitance on vp from an operating point and an .ac run. The comparator's input capacitance
       and the filter's values come from .ac runs of the model bench's decks, the comparator's
       without its ramp. The linear loop is ``phase_step.step_response``.

Run order
---------

Every run has its own folder, and no more runs go at once than the bench has cores. Four runs need
nothing from another and start side by side: the probe of the start point, the divider fit and the
.ac runs of the comparator and the filter. The start band's run follows. The oscillator fit and the
loop offset run then go side by side, and after the settling run the transistor run goes beside the
pump's operating point.

The transistor run has no pre-run of its own. With preset held on the same tap, the loop offset run
is the same deck as the transistor run up to the release, except for the filter's start, which lies
within a few mV of the settled state. At typical a pre-run from the settled state, run once by hand,
put its first feedback edge after 45 ns at 63.713 ns against 63.699 ns in the loop offset run. The
reference therefore lands 13 ps from where a separate pre-run would put it. A settled vctrl nearer
another tap would need a pre-run from the settled state, and the bench makes one in that case.

The settling run lasts 100 reference cycles. At fast the error undershoots after the release and
then relaxes with R1 C1, about 20 reference cycles there, so a trial of 60 cycles still read -0.18
to -0.08 ns over its last 20 and gave lock_error_ns of 0.176 against 0.066 from 150 cycles. By the
80th cycle the filter's zero node has settled (see CPU time of the two-run method below).

The kit cells that drive the IP's inputs in every deck of the bench (the reference and preset
buffers, the buffer behind the behavioural divider and the flip-flop that loads mon_clk) sit on
their own ideal supply, vdrv, so that i(vdd) holds the IP's current alone. vdrv carries a 1.2 kOhm
bleed to ground, because the branch current of an ideal source that feeds idle cells alone is held
to a tolerance of about 1 nA, and at slow the whole IP once stopped there on a timestep too small
(see the failure note on the whole-IP run at slow). The bleed moves no voltage in the deck.

Behavioural oscillator and divider
----------------------------------

The oscillator's phase is integrated on a 1 nF capacitor as its drift from 1.0 GHz, in cycles, with
the frequency taken from a quadratic through the fitted table. The whole phase is not integrated,
because it would reach thousands of volts and its fraction would be lost to the relative tolerance.
A B-source turns the phase into an edge every N cycles, delayed by the divider's delay less the kit
buffer's, and drives fb_clk through a ``sg13g2_buf_4`` so that the PFD sees a real edge. A capacitor
equal to the fitted control load sits on vctrl.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Figure
     - Run
     - Meaning
   * - lock_error_ns
     - settling
     - Largest reference-to-feedback edge error over the last 20 reference cycles
   * - settle_ns
     - settling
     - Time from the first reference edge to the first edge after which every error stays under
       0.5 ns
   * - count
     - transistor
     - Output periods of ph0 in each feedback period before the step (the smallest), which must
       equal N
   * - step_up_width_ns, step_vctrl_mv
     - transistor
     - Change of the up pulse's width at the step edge and of vctrl's mean over the cycle after it,
       against the cycles before. Both must be positive (correction_sign = 1).
   * - power_mw
     - transistor
     - Supply power from the first reference edge to the step edge
   * - model_error_pct
     - transistor and model
     - Largest difference of the feedback edge error over the ten edges after the first, both
       taken about the settling run's static error, as a percentage of the model's largest excursion

The bench exits non-zero when a run fails, when the count differs from N in the divider fit or the
transistor run, or when the correction has the wrong sign.

Lock transient
--------------

.. image:: plots/lock_transient.png
   :alt: edge error and vctrl at each reference edge of the settling run at typical

The plot shows the settling run of the loop bench at typical, from the schematic PFD, pump, filter,
comparators and bias around the behavioural oscillator and divider. The bench writes the edge error
and vctrl at each reference edge, with its commit and corner, to ``settle/lock_transient.txt`` in its
run folder, and ``python3 tools/plot_lock.py RUN`` draws them into
``doc/plots/lock_transient.png`` (``--corner`` picks another corner, ``RUN`` is the output folder of
``signoff sim`` or ``signoff run``). The plot's title names the run's bench, corner and commit. The plot
in this document is from the typical run of the clean-clone CI run of commit 0148e3f (lock_error_ns
0.1227, settle_ns 120).

Linear model
------------

The model is an ideal PFD and pump with the effective current of the code in use (the charge of
each pulse pair less that of a zero-width pair, over its net width, averaged over the six pairs), the
filter with C2 and
C3 including the measured loads on vp and vctrl, and an oscillator of constant gain equal to the
quadratic's slope at the settled vctrl. It starts with the transistor run's first edge error, added
as a reference step at the first edge by superposition with the 0.5 ns step, and is solved at 1 ps
steps with the pump's charge spread over each step. The real-number model in ``model/`` is not used here,
because its testbench starts from the logic's calibration and cannot start in lock. The bench prints the effective current as model_pump_ua, the DC current as model_pump_dc_ua and
their ratio as model_charge_ratio.

Results
-------

Every figure below is from the schematic, from the clean-clone CI run of commit bf0496d.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - Start band, pump code
     - 25, 11
     - 24, 17
     - 31, 12
   * - loop_offset_pct
     - 0.050
     - 0.047
     - 0.068
   * - settle_ns (settling)
     - 180
     - 100
     - 480
   * - lock_error_ns (settling)
     - 0.096
     - 0.190
     - 0.066
   * - Settled vctrl (V)
     - 0.634
     - 0.579
     - 0.595
   * - count (transistor)
     - 20
     - 20
     - 20
   * - step_up_width_ns, step_vctrl_mv (transistor)
     - 0.441, 23.9
     - 0.414, 31.1
     - 0.301, 21.8
   * - power_mw (transistor)
     - 8.52
     - 6.81
     - 11.20
   * - model_error_pct
     - 24.17
     - 45.03
     - 25.07
   * - CPU minutes (settling, transistor, whole bench)
     - 2.5, 8.8, 17.3
     - 2.5, 8.1, 16.1
     - 5.6, 12.8, 25.7

The loop settles inside the comparator window at every corner, and the table scaling reads under
0.1 %, so the start deck and the loop deck see the same oscillator. At fast the settling run was
repeated at a 50 ps largest step after ngspice stopped on a time step too small, which doubles its
CPU time there.

The bench was then changed to run its independent runs side by side and to take the transistor
run's reference from the loop offset run. It was run by ``signoff sim`` on one core at typical and
fast, so its runs followed one another there and the CPU time is the measure. The wall time on eight
cores is the sum of the longest run of each step (the start probe, the start band's run, the loop
offset run, the settling run and the transistor run), taken from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure (schematic)
     - typ_1p20V_25C, bf0496d
     - typ_1p20V_25C, side by side, cells of 16c5ea3
     - fast_1p26V_m40C, bf0496d
     - fast_1p26V_m40C, side by side, cells of 16c5ea3
   * - Start band, pump code, loop_offset_pct
     - 25, 11, 0.050
     - 25, 11, 0.050
     - 31, 12, 0.068
     - 31, 12, 0.068
   * - settle_ns, lock_error_ns (settling)
     - 180, 0.0958
     - 180, 0.0958
     - 480, 0.0664
     - 480, 0.0664
   * - count, correction_sign (transistor)
     - 20, 1
     - 20, 1
     - 20, 1
     - 20, 1
   * - step_up_width_ns, step_vctrl_mv (transistor)
     - 0.441, 23.9
     - 0.448, 23.8
     - 0.301, 21.8
     - 0.310, 21.7
   * - power_mw (transistor)
     - 8.5230
     - 8.5236
     - 11.20
     - 11.2017
   * - model_error_pct
     - 24.17
     - 24.16
     - 25.07
     - 24.14
   * - CPU minutes (fits, settling, transistor, whole bench)
     - 17.3 in all
     - 5.86, 2.40, 8.08, 16.33
     - 25.7 in all
     - 7.65, 5.08, 7.68, 20.41
   * - Wall minutes on eight cores
     - 17.3
     - about 14.3
     - 25.7
     - about 17.9

The fits and the settling run give the same figures as before. The transistor run's figures move
because its reference is placed on the loop offset run's feedback edge, 13 ps from the separate
pre-run's at typical. The step figures move by up to 0.01 ns and 0.1 mV, and model_error_pct by 0.01
at typical and by 0.93 at fast (25.07 to 24.14), where it still misses. The typical run still
stopped the divider fit at 65 ns (0.83 CPU minutes), and the divider's delay and count read the same
on the edges before 46 ns. The transistor run now takes 7.7 to 8.1 CPU minutes, and the whole IP's
ten cycles with their 45 to 65 ns start hold most of the bench's time. The settling run at fast
still stops on a time step too small at 200 ps and reruns at 50 ps.

model_error_pct misses at every corner. After the step the transistor loop removes about 0.2 of its
error a cycle where the model removes 0.2 to 0.7, so the transistor loop responds as if its gain were
lower than the fitted pump current and oscillator slope say. The cause is not traced (see the attempt
records).

CPU time
--------

The oscillator decks of the start point and the fit then took the dividers and prescalers cut to
their input cells. With the cut loads the probe at typical read 0.93889 and 0.59732 GHz in
bands 16 and 48, the same to five digits as with the whole loads, and took 30.5 CPU seconds against
48.1. The whole IP runs at about 1.5 CPU seconds a nanosecond, at 50 time points a nanosecond and
4.6 Newton iterations a point, and the transistor run holds most of the bench's time.

Every figure below is from the schematic, run by ``signoff sim`` at each corner on commit 3da4e8f,
typical first and then slow and fast side by side on two cores shared with other runs, which
raised every CPU time by about half against the same decks run alone (the transistor run at typical
took 10.25 CPU minutes against 6.17 for a deck 20 ns shorter run with less load). The figures before
are those of the clean-clone CI run of 67bb441. At fast the settling run stopped on a time step too
small at 200 ps and ran again at 50 ps, which it had not done in a run of 9536e7b (2.41 CPU minutes
there).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - lock_error_ns (settling)
     - 0.1349
     - 0.1115
     - 0.0682
   * - lock_error_ns (settling), before
     - 0.1093
     - 0.0972
     - 0.1675
   * - model_error_pct
     - 17.06
     - 16.16
     - 8.86
   * - model_error_pct, before
     - 17.13
     - 15.48
     - 10.58
   * - power_mw (transistor)
     - 11.4411
     - 7.8265
     - 17.6544
   * - power_mw (transistor), before
     - 11.441
     -
     -
   * - Start band, pump code
     - 13, 10
     - 5, 8
     - 32, 17
   * - settle_step_ps
     - 200
     - 200
     - 50
   * - CPU minutes (fits, settling, transistor)
     - 6.00, 3.20, 10.25
     - 6.75, 3.59, 7.94
     - 9.17, 7.19, 10.60
   * - CPU minutes, whole bench
     - 19.45
     - 18.28
     - 26.96
   * - CPU minutes, whole bench, before
     - 16.28
     - 15.02
     - 19.26

The runs of 9536e7b, with the shorter hold, took 13.04, 12.29 and 15.11 CPU minutes at typical,
slow and fast with less load on the cores.

lock_error_ns is the largest of the last 20 edge errors of the settling run, and at its 200 ps
largest step these errors scatter by about 25 ps about the static error, so one edge sets the
figure. The settling deck of a typical run of 9536e7b was run twice more with inputs moved far below
any physical meaning:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Settling deck, typ_1p20V_25C (schematic)
     - lock_error_ns
     - static_error_ns
     - Settled vctrl (V)
   * - As the bench wrote it
     - 0.1639
     - -0.0769
     - 0.6332
   * - Oscillator 100 Hz faster (1e-7)
     - 0.1127
     - -0.0737
     - 0.6340
   * - Divider delay 0.01 ps longer
     - 0.0959
     - -0.0683
     - 0.6327

Any change to the fits therefore moves lock_error_ns by tens of percent while the loop settles the
same, and model_error_pct moves with the settled state and the reference's placement.

A shorter hold of the whole IP before the release was tried and dropped. In a loop offset run at
typical the feedback edges came every reference period from 23.6 ns and the output frequency read
0.99515 GHz over 20 to 45 ns against 0.99543 GHz over 45 to 70 ns, so the held runs were read from
25 ns, the loop offset run stopped at 50 ns and the transistor run started 20 ns sooner. That saved
about 0.9 CPU minutes a corner, but at slow the transistor run then read model_error_pct = 19.83
against 17.96 from the same settled state with the reference on the edge after 45 ns (power_mw
7.8265 and 7.8263). The transistor loop is not yet steady 25 ns after its start there.

Pump at its charge per pulse
----------------------------

The linear model then took the pump at the current that its pulse pairs deliver from the settled vp,
in place of the DC current there. The bench was run by ``signoff sim`` at typ_1p20V_25C on commit
11d406f (schematic, with the model as described above). The pulse pairs gave 86.31 uA against the
DC current's 131.33 uA at code 10 and 0.631 V (model_charge_ratio 0.6572), and model_error_pct fell
from 17.06 to 11.84. The model now removes the error more slowly than the transistor loop, where it
removed it faster before: the last three edge errors after the step read 0.063, 0.014 and -0.026 ns on
transistors and 0.161, 0.119 and 0.083 ns in the model. Every other figure read as in the run of
3da4e8f (lock_error_ns 0.1349, power_mw 11.4411, start band 13 and code 10), and the bench took 17.76
CPU minutes (fits 5.44, settling 3.06, transistor run and pulse pairs 9.26). Slow and fast were not
run with the change.

Band step
---------

The step bench (``benches/step.py``) measures band_step_typical at the typical corner. A locked loop
is carried across the low end of the comparator window by the oscillator's drift, the low comparator
fires, the drift tracker steps the bank up by one band, and the bench reads the time until the
output frequency is back within 0.5 % of 1.0 GHz. The whole transistor IP runs at about 1.7 CPU
seconds a nanosecond with KLU (see the whole transistor loop below), so the 2.7 us run would take
about 76 CPU minutes, and the bench uses the settling run's method. The PFD, charge pump, loop filter, window comparators and bias cell are
schematic transistors, and the oscillator and divider are behavioural, fitted at the corner. The
drift tracker is the RTL module as it stands, co-simulated in Icarus through d_cosim with one input
vector (ref_clk, rst_n, hi, lo) and one output vector (the bank's step up and step down) in a
harness (``benches/step_harness.sv``). The harness passes hi and lo through the logic's two-flop
synchronisers and holds the band register as the sequencer does while tracking.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Run
     - Content
   * - Start band, divider, comparator
     - Side by side: the loop bench's probe of bands 16 and 48, giving the band nearest 1.0 GHz, the
       divider fit, and the model bench's comparator deck, whose slow ramp gives the low threshold.
   * - Band fit
     - One oscillator deck with the start band and the band above it, each at 0.3, 0.5 and 0.7 of
       vdd after a lead-in segment that is not read. A quadratic through each band's three points
       gives its frequency against vctrl, and the ramps in the start band give the control load.
       The pump code is set from the start band's gain over the window, as the sequencer measures it.
   * - Step
     - Filter nodes set by .ic to 15 mV above the low threshold, reference edges on the feedback
       edges of a drift of zero, preset released at 1 ns and the tracker's reset at 30 ns. The
       oscillator's frequency is multiplied by a drift factor that holds for 100 ns and then rises
       over 800 ns to the value at which the locked vctrl would sit 15 mV below the threshold. The
       tracker's step output blends the two bands' fits. The run lasts 2.7 us.

The drift is far faster than the die's, but slow against the loop. In a trial of 30 mV either side
over 600 ns the loop lagged the ramp by 0.5 ns when the comparator fired, and the ramp above keeps
the lag near 0.2 ns. The bench fails when the low comparator fires before the ramp, when the high
comparator fires, when the bank steps down or more than once, when the tracker logs a step other
than one up from the start band, and when the output is not back within 0.5 % at the end.

The step run keeps the trtol of 1 that XSPICE sets, because at 7 the 200 ps steps crossed the
behavioural divider's edge and every feedback edge fell on the step grid (see the failure note on the
band step's feedback edge).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - relock_us
     - Time from the bank's step to the last moment the oscillator's frequency lies outside 0.5 %
       of N times the reference
   * - peak_error_ns
     - Largest feedback-to-reference edge error after the step, with its sign
   * - slip
     - 1 when the feedback edge nearest a reference edge does not advance by exactly one edge from
       one reference edge to the next
   * - drift_error_ns
     - Largest edge error during the drift, before the step
   * - comparator_fired_vctrl_v
     - vctrl when the low comparator first fires

Every figure below is from the schematic blocks with estimated wire loads around the behavioural
oscillator, run by ``signoff sim`` at typical on commit 9640612, with the pump's unit current from 18
reference segments and the drift tracker that moves the pump code with the band. The harness loads
the tracker's code on the first cycle after reset, as the preset does in the logic, and the bench
fails when the tracker moves the code, because the deck holds the pump's code bits. One band step
from band 13 moves 16 units by 0.30, so the code stays.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure (step, typ_1p20V_25C)
     - Value
   * - Start band, pump code
     - 13, 10
   * - Band step at 0.3 vdd (band_step_pct)
     - 1.683 %
   * - vctrl when the low comparator fired in the loop
     - 0.3603 V
   * - Comparator fired, bank stepped
     - 0.531 us, 0.741 us
   * - drift_error_ns
     - 0.180
   * - peak_error_ns
     - 0.890
   * - slip, code_shift
     - 0, 0
   * - relock_us
     - 0.422
   * - Settled vctrl after the step
     - 0.450 V
   * - CPU minutes (fits, step run, whole bench)
     - 2.26, 3.49, 5.75

The bank stepped 210 ns after the comparator fired, which is two synchroniser cycles, eight cycles
of persistence and the band register. The output was back within 0.5 % for good 0.42 us after the
step. The specification's row allows 2 us, and the architecture estimates well under 1 us. The phase
error peaked at 0.89 ns, inside the 5 ns wide window, and no cycle was slipped. An earlier run on
commit 0f571f4, with the pump's older reference, read 0.502 us and a peak of 1.12 ns. The bench's
time-out is 27 minutes, three times its CPU time with room for a run beside others.

The step bench takes the loop bench's divider fit and drivers' supply. With the divider fit of 81 ns
and the bleed on vdrv, ``signoff sim`` at typical on two cores read the same figures (relock_us
0.4221, peak_error_ns 0.8903, drift_error_ns 0.1798, band stepped at 0.7413 us, slip 0) at the
200 ps step ceiling in 5.19 CPU minutes (2.07 for the fits and 3.12 for the step run), against 6.57
in the clean-clone CI run of 0148e3f. The step run keeps its 2.7 us, which follow the bank's step by
about 2 us, because a shorter run could not read a relock time up to the row's 2 us.

Whole transistor loop from preset
---------------------------------

``make loop-transistor`` runs the whole schematic IP (``spice/anitri.sp``) at typical from preset
release until lock, outside CI. It is run by ``signoff sim`` on ``benches/loop_transistor.toml``,
which is kept out of ``signoff/`` so that CI does not pick it up. The script
(``benches/loop_transistor.py``) finds the start band and pump code as the loop bench does, runs
the whole IP for 70 ns with preset held on the centre tap for its first feedback edge after 45 ns,
and then starts the reference 2 ns ahead of that edge as the settling run does, with preset released
5 ns before the first reference edge. The transistor decks use KLU. The settling run's 150 cycles
would take about 85 CPU minutes here, so the run is cut to 80 reference cycles, which still show the
settling to 0.5 ns, the R1 C1 tail and the 20 cycles that lock_error_ns reads.

Every figure below is from the whole IP with the extracted oscillator core (its fingers merged) and
the other blocks as schematics, run once by ``make loop-transistor`` on one core, on commit 78c2d06
with the bias cell's stiff gate biases of 8e11df3. The first record, of the whole schematic IP on
commit 6f7d70e before the pump's reference and the Johnson prescaler, is beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (typ_1p20V_25C)
     - Extracted core (78c2d06)
     - Schematic (6f7d70e)
   * - Start band, pump code
     - 12, 16
     - 13, 10
   * - Edge error at the first reference edge (ns)
     - 1.884
     - 1.887
   * - settle_ns (to within 0.5 ns)
     - 380
     - 140
   * - lock_error_ns (last 20 cycles)
     - 0.1230
     - 0.0601
   * - static_error_ns (mean of the last 20)
     - -0.0870
     - -0.0599
   * - vctrl at the end (V)
     - 0.536
     - 0.629
   * - Reference cycles
     - 80
     - 80
   * - CPU minutes (fits, pre-run, lock run, whole)
     - 1.09, 1.73, 42.56, 45.38
     - 1.62, 2.04, 46.79, 50.46

On the extracted core the edge error passes through zero after the fourth reference edge and
undershoots to -0.72 ns near the eleventh, then relaxes with the zero's time constant; over the last
40 cycles it lies between -0.223 and -0.053 ns, so the loop has locked but the R1 C1 tail is still
running when the run ends. The run picks its pump code as the loop bench does, with the charge
ratio of 0.74 that the sequencer's constant no longer takes, and the cause of the undershoot was not
traced further.

KLU
---

KLU (``.option klu``) was tried on every deck of the bench. Only the oscillator decks (the start
probe, the start band's run and the oscillator fit) keep it, as the tune bench's do. The figures
before are from the clean-clone CI run of 9d70e0e, whose loop bench, cells and levels are those of
the runs after, and its CPU split at fast is that run's. The trial runs were made by ``signoff sim``
on one core shared with one other run, at typical on commit a6803b6 and at fast on a565509, with
KLU on every deck. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure (schematic)
     - typ_1p20V_25C, before
     - typ_1p20V_25C, KLU
     - fast_1p26V_m40C, before
     - fast_1p26V_m40C, KLU
   * - Start band, pump code
     - 13, 10
     - 13, 10
     - 32, 17
     - 32, 17
   * - lock_error_ns (settling)
     - 0.1349
     - 0.1072
     - 0.0682
     - 0.0751
   * - model_error_pct
     - 17.06
     - 16.71
     - 8.86
     - 8.84
   * - power_mw (transistor)
     - 11.441
     - 11.4409
     - 17.6544
     - 17.6544
   * - count (transistor)
     - 20
     - 20
     - 20
     - 20
   * - settle_step_ps
     - 200
     - 200
     - 50
     - 200
   * - CPU minutes (fits, settling, transistor)
     -
     - 5.07, 3.05, 7.60
     - 7.4, 6.5, 9.9
     - 7.30, 3.39, 9.78
   * - CPU minutes, whole bench
     - 18.16
     - 15.71
     - 23.72
     - 20.47

A second typical run with KLU everywhere, on commit c48ad3f and on a core of its own, gave the same
figures in 15.25 CPU minutes (5.67 for the fits, 2.79 for the settling run and 6.79 for the
transistor run). At fast the settling run then finished at its 200 ps step ceiling, where the
default solver had stopped on a time step too small and run again at 50 ps, which saved about 3 CPU
minutes. The fits and the transistor run took about the same time with either solver. The count and
power_mw did not move and model_error_pct moved by 2 % at most, but lock_error_ns moved by 21 % at
typical and 10 % at fast. That is the scatter that one feedback edge crossed in a large step gives
(see the failure note on the band step's feedback edge), not a change of the settled loop.

At slow KLU warned of a singular matrix in the divider fit, the loop offset run and the settling
pre-run in turn (see the failure note on the loop bench under KLU). With those decks on the default
solver (commit 7da6860, settling pre-run falling back on the warning) slow gave lock_error_ns 0.1115
and settle_ns 580, as before. The same commit at typical, with KLU on the settling run, stopped on a
time step too small at 200 ps and ran again at 50 ps (5.72 CPU minutes for the settling run) and gave
lock_error_ns 0.0760. KLU on the settling run therefore neither saves time reliably nor keeps the
figure, and the divider fit, the settling run and the decks of the whole IP keep the default solver.
On commit 787b6e0, with KLU on the oscillator decks only, typical gave settle_ns 180 and
lock_error_ns 0.0983 at the 200 ps step ceiling, count 20, power_mw 11.4413 and model_error_pct 15.60,
in 15.79 CPU minutes on two cores (5.32 for the fits, 3.00 for the settling run and 7.47 for the
transistor run). The oscillator decks' small change of the fitted table moves lock_error_ns by that
scatter too. The head was not run at slow or fast. The bench's time-out is 71 minutes, three times
the 23.72 CPU minutes of the CI run at fast.

The pre-runs keep their lengths. The settling pre-run is behavioural and takes seconds, and a
shorter hold of the loop offset run moved model_error_pct at slow (see above). Runs that need
nothing from each other already go side by side, so on enough cores the bench's wall time is the
chain of the start probe, the start band's run, the loop offset run, the settling run and the
transistor run, of which the transistor run takes about half.

CPU time of the two-run method
------------------------------

At slow on commit 22f52fb, run by ``signoff sim`` on two cores, the fits took 4.04 CPU minutes
(about 0.3 for the start probe, 0.6 for the divider fit, 0.6 each for the start band's run and the
oscillator fit and 1.9 for the loop offset run) and the settling run of 150 cycles 2.09. The
transistor run then stopped at 174 ns on a timestep too small at its 20 ps ceiling, and its rerun at
10 ps took about 10 CPU minutes in CI. The whole IP runs at 1.5 to 2 CPU seconds a nanosecond, so
its two runs (70 ns and about 267 ns) hold most of the bench's time at every corner.

Three changes followed:

- The drivers' supply vdrv carries a 1.2 kOhm bleed (see the failure note on the whole-IP run at
  slow). Every whole-IP run now finishes at its 20 ps ceiling, and the rerun at 10 ps is gone, so a
  stop fails the bench. From the same settled state at slow the transistor run read
  model_error_pct 9.41 and power_mw 7.8759 at 20 ps, against 9.74 and 7.8749 at 10 ps.
- The settling run lasts 100 reference cycles in place of 150. At fast a 150-cycle copy of the
  bench's own settling deck put the filter's zero node at 0.62353 V at the 100th reference edge and
  0.62317 V at the 150th, within 0.5 mV of its end from the 80th edge, and its first 100 cycles
  gave the bench's figures exactly (settle_ns 80, lock_error_ns 0.0738), while its last 20 read
  0.1197. At slow the 150 cycles of 22f52fb read lock_error_ns 0.2226 over cycles 81 to 100 and
  0.2006 over cycles 131 to 150, with vctrl at the two edges 0.54173 and 0.54167 V.
- The divider fit runs 81 ns at a 20 ps ceiling in place of 46 ns at 10 ps. At slow it read a delay
  of 261.3 ps against 260.1, a buffer delay of 113.4 ps against 112.4 and counts of 20, and took 41
  CPU seconds against 34.

Every figure below is from the schematic. The figures before are from the clean-clone CI run of
0148e3f. The figures after are from ``signoff sim`` on two cores at each corner, run one after the
other on the code of commit a459e2d. A first fast run of the same code, beside two runs by hand for
about half its time, gave the same figures in 16.91 CPU minutes (5.40, 1.49 and 10.01), so the CPU
time of one corner varies by about a tenth between runs. The whole IP took about 1.5 CPU seconds a
nanosecond at slow and 2.3 at fast, where the transistor run alone took about 10 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure (schematic)
     - typ, before
     - typ, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - lock_error_ns (settling)
     - 0.1227
     - 0.1340
     - 0.2006
     - 0.1667
     - 0.0812
     - 0.0738
   * - settle_ns (settling)
     - 120
     - 120
     - 360
     - 360
     - 80
     - 80
   * - static_error_ns (settling)
     -
     - -0.0732
     - -0.1106
     - -0.1365
     -
     - -0.0580
   * - model_error_pct
     - 10.35
     - 11.00
     - 9.75
     - 14.10
     - 17.15
     - 13.71
   * - power_mw (transistor)
     - 11.511
     - 11.5108
     -
     - 7.8758
     -
     - 17.7698
   * - count, correction_sign (transistor)
     - 20, 1
     - 20, 1
     - 20, 1
     - 20, 1
     - 20, 1
     - 20, 1
   * - transistor_step_ps
     - 20
     - 20
     - 10
     - 20
     - 20
     - 20
   * - CPU minutes (fits, settling, transistor run and pulse pairs)
     -
     - 4.38, 1.37, 7.62
     -
     - 3.80, 1.34, 7.07
     -
     - 5.58, 1.66, 11.41
   * - CPU minutes, whole bench
     - 16.68
     - 13.37
     - 25.73
     - 12.21
     - 19.32
     - 18.65

At slow model_error_pct rose from 9.75 to 14.10. The 20 ps ceiling lowers it by 0.3 from the same
settled state, and the rest follows the settling run's static error, which moved from -0.1106 to
-0.1365 ns with the divider fit's 1 ps. That static error is the mean of 20 edge errors that
scatter by tens of ps at the settling run's 200 ps largest step (see the failure note on the band
step's feedback edge), and the transistor run's errors are taken about it. A 500 ps ceiling was
tried on the slow settling deck and dropped: it took half the CPU time but read settle_ns 60,
lock_error_ns 0.358 and a settled vctrl 38 mV below that of 200 ps, so the pump's pulses are not
resolved there.

At the crossing of slow with -40 C and 1.14 V (``--at temp=-40 --at vdd=1.14``), where the 46 ns
divider fit once held a single edge (see the failure note on the divider fit), the bench on a459e2d
read divider edges at 24.4, 44.4 and 64.4 ns, start band 2 and pump code 6, settle_ns 660,
lock_error_ns 0.2170, static_error_ns -0.1196, count 20, correction_sign 1, power_mw 7.4995 and
model_error_pct 8.57, with the whole-IP run at 20 ps, in 16.16 CPU minutes (4.99, 1.75 and 9.42).
This crossing settles slowest: a 150-cycle copy of its settling deck read lock_error_ns 0.1806 and
static_error_ns -0.0735, and its zero node moved by 1.2 mV from the 80th to the 100th reference
edge and by 0.4 mV from the 100th to the 150th.

The oscillator decks of the start point and the fit then took the tune bench's ring loads in place
of the input cells. At fast the start point and the fit read within 0.004 % of the input-cell
loads (fit_freq0_ghz 0.97000 against 0.96996, loop_offset_pct 0.039 against 0.035), and the fits
took 3.96 CPU minutes against 5.58. The runs of this code (commit 153ff22), by ``signoff sim``
on two cores each (typical and slow side by side), read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (schematic)
     - typ
     - slow
     - fast
   * - lock_error_ns (settling)
     - 0.1020
     - 0.2190
     - 0.1652
   * - model_error_pct
     - 11.03
     - 9.67
     - 14.70
   * - power_mw (transistor)
     - 11.5108
     - 7.8760
     - 17.7700
   * - count, correction_sign, transistor_step_ps
     - 20, 1, 20
     - 20, 1, 20
     - 20, 1, 20
   * - CPU minutes (fits, settling, whole bench)
     - 3.97, 1.68, 13.16
     - 3.83, 1.65, 12.21
     - 3.96, 1.57, 17.18

lock_error_ns moves by up to 0.09 ns between runs whose fits differ in the fifth digit, because the
settling run's static error scatters with its 200 ps steps. Every value stays under the 0.5 ns of
the specification.

