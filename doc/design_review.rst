Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below comes with the case that fails, and the fix was taken
into the plan. A second reading of the plan and the specification added R-10 and R-11, which were
worked by hand and not simulated. The first transistor loop was then read in the same way, with its
oscillator swept across the comparator window at the three corners, and the revised plan was read
once more by a reviewer with no part in it. Those findings are R-12 to R-21. The landed design of
the logic, model and corners work was then read as a designer would, with short decks of its own
cells at the typical corner and at the crossings of the specification's ranges, and the revised
plan was read by one more reviewer with no part in it. Those findings are R-22 to R-33. The
landed design after the repairs of the third round was read in the same way, with a clean-clone CI
run timed on another 8-core machine and the loop and model benches run at corners and crossings
that CI does not run, and the revised plan was read by one reviewer with no part in it. Those
findings are R-34 to R-42. Findings whose test is not built yet stand in the sign-off pending list
under their own keys.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R-1
     - With R1 17 kOhm, C1 19 pF and C2 0.55 pF, the third pole at 22 MHz and half a reference period
       of sampling delay, the margin peaks near 58 deg. At the slow corner (R1 up 12 %, every MIM up
       10 %) it falls to 55 deg at 2.4 MHz with the loop gain exact.
     - high
     - Zero near a sixth of the crossover, C1 about 90 times C2, crossover 2.0 MHz: R1 12 kOhm,
       C1 50 pF, C2 0.55 pF, R3 4.5 kOhm, C3 0.8 pF with the oscillator's control load.
     - The model bench fits R1, C1, C2, R3 and C3 by .ac at each corner, and its phase_margin row
       reads 59.4 to 60.4 deg over the three corners with the scaled filter and the 5-bit pump
       (clean-clone CI run of bf0496d).
   * - R-2
     - A pump current mirrored from the beta multiplier moves Icp times R1 from 0.7 to 1.6 of nominal
       over corner and temperature, and the margin drops to 43 to 52 deg at the slow corner.
     - high
     - The pump's unit current is a fraction of vdd forced across an rppd matched to R1, so Icp times
       R1 follows only the supply. The pump DAC is linear in band[5:2] with a signed trim.
     - charge_pump_icp_r1 prints Icp times R1 at -40, 25 and 125 C at each corner.
   * - R-3
     - The MIM moves 10 % with the cap corner and the MOS varactor does not. A 5-bit bank over 2.4 to 1
       gives 17 to 19 % overlap at the slow corner and a 4.7 % top step.
     - high
     - 6-bit bank over at least 2.6 to 1, bits sized by area and switch width, top step at most
       2.7 % at the slow corner, varactor swing at least 2 LSB at typical.
     - tune bench rows range_low, range_high and band_overlap at every corner.
   * - R-4
     - The varactors' control load (0.2 to 1.2 pF) was booked in C2 although it sits behind R3, which
       leaves 51 deg at typical.
     - high
     - The tune bench measures the control load and the filter puts it in C3.
     - tune bench figure vctrl_load_pf. Its use in the model's filter fit is pending.
   * - R-5
     - The loop holds 580 to 1040 devices, not 500, and the first bench plan needed 270 to 590 CPU
       minutes.
     - high
     - Bank bits sized by weight, one tuning transient per corner, the loop started within 2 ns of
       lock, a CPU table per bench.
     - CPU minutes of every bench in the results table of the README.
   * - R-6
     - The 0 deg phase drives the TSPC divider and the 90 deg phase the prescaler, so unequal loads
       skew the spacings to 87.5 and 92.5 deg before any mismatch.
     - medium
     - Every phase drives one divider input and one prescaler input, real or dummy.
     - quad bench at clk_out with those loads, 20 mismatch samples at typical.
   * - R-7
     - Five binary decisions over 32 bands cannot tell a target above band 0 from one inside it, and a
       missing monitor clock hangs the sequencer.
     - medium
     - Coarse-to-fine search over 6 bits, a verifying window, cal_fail on a bad or missing count.
     - Logic bench cases with the target above the fastest and below the slowest band (cal_fail) and with
       mon_clk stopped.
   * - R-8
     - A stopped reference freezes the lock detector and the monitor, so locked stays high while
       vctrl rails.
     - medium
     - Watchdogs in both clock domains clear locked and raise fmon_alarm.
     - Logic bench cases with ref_clk stopped and with mon_clk stopped.
   * - R-9
     - The ring's jitter line assumed a thermally limited ring (FoM 165 dB).
     - medium
     - Ring budgeted at 7 ps with a FoM of 158 dB, total 7.4 ps, checked against the first noise bench.
     - Noise budget (estimate) with the ring's FoM and the phase noise by source, in the model bench
       at every corner. With the tails on their filtered bias the ring's FoM is about 149 to 151 dB,
       below the 158 dB budgeted, but its share of the jitter is under 3 ps against its 7 ps line.
   * - R-10
     - At N = 16 a 16-cycle count resolves 3.1 % while a band is 1.3 %, so a count that reads low by
       one clears a bit that the later bits cannot restore. A good part then fails calibration or is
       released in a band that cannot lock inside the window, depending on counter phase.
     - high
     - After the binary search the sequencer walks the band one step at a time with 64-cycle counts
       until the count error is smallest, then verifies (about 6 us more).
     - Logic bench case with the target at a band edge and the counter phase swept.
   * - R-11
     - A change of N while locked leaves the feedback slipping 5 ns a cycle, so one sample in five
       falls inside the wide window and locked never falls while the output is 10 to 20 % off.
     - high
     - Any write of N restarts the sequencer, the lock detector is held clear while preset is
       asserted, and a monitor count off by 2 or more clears locked.
     - Logic bench cases changing N while locked and with the monitor count 2 % off while locked.
   * - R-12
     - The first transistor loop ran its PFD freely during preset. A feedback edge from the divider's
       start left the down flip-flop set at the release, so a 1.9 ns lag was read as an 18 ns lead
       and the loop slipped a cycle.
     - high
     - Preset holds both PFD flip-flops in reset (the reset gate is an a21oi of the two outputs and
       preset).
     - loop bench at every corner; pfd_reset and pfd_windows benches with preset low.
   * - R-13
     - The first varactor (gate on the ring node, channel on vctrl) has its C-V step near 0.2 V. At
       typical, band 19, the output gain falls from 271 MHz/V at the window's low end to 13 MHz/V at
       its high end. Each pump pulse of the first loop lifted vctrl into the flat top, so the loop
       settled slowly and missed its lock figure.
     - high
     - The varactor gates are AC-coupled through cap_cmim and biased at 7/8 of vdd through rhigh, which
       centres the step on the window. Each varactor was then split in two, biased at 5/8 of vdd and
       at vdd, so the two C-V steps sit near the window's ends and the gain stays flat across it.
     - varactor bench and the project's own varactor_ratio row (at most 1.5 to 1 at 0.3 to 0.7 of vdd,
       every corner), and the tune bench's local gains at the window's ends and centre in the bands
       nearest 0.80 and 1.00 GHz.
   * - R-14
     - The mid-window gain at the 1.0 GHz band spans 52 to 208 MHz/V from slow to fast, so a pump code
       taken from band[5:2] cannot hold the loop gain inside the bandwidth row.
     - high
     - The sequencer measures the gain from 128-cycle counts at the window's low and high taps and sets
       the pump code from their difference. The pump's preset switch holds vp at one of three ladder
       taps (0.3, 0.5 and 0.7 of vdd), chosen by preset_tap[1:0].
     - Logic bench lock cases at each corner's parameter set, and the model bench's calibrated code.
       The pump with the three taps is in the design, and the loop bench locks with it at every
       corner.
   * - R-15
     - The crossover was set at 1.6 MHz for a closed-loop figure, but the bandwidth row is the
       open-loop unity-gain frequency, so the lowest loop gain gave 1.17 MHz against a 1.5 MHz floor.
     - high
     - Crossover near 2.2 MHz with R1 12 kOhm, C1 39 pF, C2 0.32 pF, R3 2.2 kOhm and C3 0.8 pF with
       the oscillator's control load.
     - Model bench bandwidth and phase_margin rows, with the filter measured by its own .ac run at
       each corner. They read 1.76 to 2.52 MHz and at least 59.4 deg over the three corners (clean-clone CI
       run of bf0496d).
   * - R-16
     - A DAC of 10 to 25 units covers 2.5 to 1, while the gain over N spans 3.75 to 1, so the fast
       corner's loop gain sits at 1.65 of nominal at code 0.
     - high
     - A 5-bit DAC over an offset of 6 units (6 to 37 units). The model bench fails when the chosen
       code saturates.
     - Model bench's calibrated code at every corner and at N = 16 and 20. The codes lie between 11
       and 20 in the clean-clone CI run of bf0496d and none saturates.
   * - R-17
     - A clean clone on a slower machine ran every bench about twice as slowly. The tune bench passed
       its 30-minute time-out at every corner, the varactor fault reran it, and CI failed after 99
       minutes.
     - high
     - Time-outs at least twice each bench's CPU time here, about 200 CPU minutes in all, every
       planted fault on a short bench, and the two-run method wherever the transistor loop would pass
       30 minutes on a machine twice as slow.
     - Wall time of a clean-clone CI run and each bench's CPU minutes in the README. The varactor
       fault reruns the varactor bench. The loop bench uses the two-run method (Closed-loop bench,
       Runs) and took 16.1 to 25.7 CPU minutes a corner in the clean-clone CI run of bf0496d.
   * - R-18
     - Quadrature reached 8.1 deg in the mismatch run and two of 20 samples found no operating point,
       with near-minimum devices in the combiners and amplifiers.
     - medium
     - More gate area in the combiners and the first amplifier stage, and a deck start from which
       every sample converges (the four phases held at the rails for the operating point, which
       opens the TSPC loops of the dividers and prescalers, at the 1 GOhm shunt of the other decks).
     - quad bench, 20 samples at typical, all converging.
   * - R-19
     - One count of a 64-cycle window is 6.25 MHz at any N, and the window spans only 3.4 counts at
       0.8 GHz and slow, so the gain read from two counts is off by 17 to 29 %.
     - high
     - 128-cycle windows for the gain counts, and a varactor that spans at least 4 % over the window.
     - Logic bench lock cases at each corner's parameter set, and the model bench's calibrated code.
   * - R-20
     - A walk that takes a band only when the target lies a count inside both window ends can accept
       none (29 % of targets at slow, N = 16) and oscillates, and at a bank end stop it never fails.
     - high
     - The walk runs at the centre tap, keeps the band with the smallest count error, stops when the
       error grows or after three steps, and sets cal_fail at an end stop with the target beyond it.
     - Logic bench cases at both end stops, above the fastest and below the slowest band, and with
       the counter phase swept.
   * - R-21
     - A 16-cycle count resolves 25 MHz, about two band steps at 0.8 GHz, so an unlucky counter phase
       ends the search three bands off and lock comes at 21.7 us.
     - medium
     - 32-cycle windows for band[5:2], so the search ends within one band.
     - Logic bench lock cases with the counter phase swept (worst 18.2 us). The model bench's
       lock_time row is pending.
   * - R-22
     - At ff, 1.14 V and 125 C with bcs passives, band 63 at 0.3 vdd ran at 0.963 GHz, so 0.80 GHz
       could not be reached, and at ss, 1.14 V and -40 C the range was 0.348 to 1.352 GHz. The bias
       cell's weak-inversion current followed kT/q through an rppd degeneration, so the oscillator
       gained 2350 to 2850 ppm/K and moved by 1.5 times over -40 to 125 C.
     - high
     - A tail current held within 8 % over -40 to 125 C at every corner, and a bank re-centred so
       that band 63 at the window's low end stays at or under 0.76 GHz and band 0 at its high end at
       or over 1.05 GHz at the three corners and at the crossings.
     - range bench with its rows at -40 and 125 C and at 1.14 and 1.26 V at every corner, the tune
       bench's range and overlap rows, the bias_temperature deck, and the passive crossings in the
       crossings page.
   * - R-23
     - The pump delivered 0.68 to 0.80 of its DC current times the net width for pulse pairs of 0.1
       to 1.0 ns at the three taps (code 11, typical), because the current sources' common drain of
       about 0.28 pF followed vp's kick and kept a quarter of the charge. The model took the DC
       current, so its loop gain was about 1.4 times that of the transistors.
     - high
     - Cascoded source and sink with small switch nodes, so the charge ratio stays within 0.97 to
       1.03 at the lowest and highest codes, at the window's ends and centre, at every corner and at
       1.14 V at both temperature ends. The model's fit by charge per pulse follows.
     - pump bench with its charge rows at every corner and at 1.14 V, -40 and 125 C (missed, three
       attempts recorded). The model bench fits the pump by its charge per pulse pair at each
       corner, and the pump's unit current comes from 18 reference segments in place of 73/3, so
       the charge per pulse gives the loop gain that the sequencer's constant takes.
   * - R-24
     - The model's own lock cases failed their 100 ppm check after the lock flag in 10 runs at slow
       and 1 at fast, because the flag rose while the loop was still in its R1 C1 tail.
     - high
     - A quiet count of 96 cycles in the lock detector (see R-32).
     - Model bench lock_time row and model_case_failures at every corner with a quiet count of 96
       cycles, each lock case checking that the flag rises after the output stays within 100 ppm,
       and the logic bench's settled-flag case.
   * - R-25
     - At slow the ring start-up deck kicked the ring 250 ns after a 100 ns supply ramp, when the
       tails' filtered bias had reached 0.16 of its 0.46 V, and reported no start mode. No run showed
       the oscillator starting from power-up in its 30 deg mode at any corner.
     - high
     - A start-up bench from a 1 us supply ramp through the bias cell's start branch, timer and
       bypass to the ring, long enough for the slowest bias. The sequencer's bias wait follows the
       measured start.
     - startup bench with its mode and start-time rows at every corner, and its runs at the four
       crossings in the crossings page. The sequencer's wait ends on the monitor's first count in
       range (1.42 us at the shortest), longer than the slow and cold crossing's 0.988 us start,
       and the logic bench's bias_late and bias_no_count cases.
   * - R-26
     - The quad bench's worst sample read 6.30 deg and one sample found no operating point. The third
       sizing met 5 deg on a scratch copy but slowed the bank by 12 %.
     - medium
     - The third sizing taken into the design together with the re-centred bank of R-22.
     - quad bench, 20 samples at typical, every sample converging with the phases held for the
       operating point, and every spacing read over whole ring cycles.
   * - R-27
     - The clean-clone CI run of bf0496d took 79 minutes of wall time and 340 CPU minutes on 8
       cores, 27 of them in the fault runs, before the drawn core and the logic's flow were added.
     - high
     - CI under 50 minutes of wall time and 250 CPU minutes on the same machine before the layout,
       with the model and loop benches' independent runs side by side, the filter fault on a model
       bench of under 10 CPU minutes a corner and the other faults on short benches.
     - Wall time and each bench's CPU minutes of a clean-clone CI run, in the README.
   * - R-28
     - The closed-loop rows come from the settling run with a behavioural oscillator and divider, and
       nothing showed the whole transistor loop locking from preset on the landed design.
     - medium
     - CI keeps the two-run method, and a make target runs the whole transistor loop from preset at
       typical, with its result recorded in the loop document.
     - ``make loop-transistor``, run once at typical on 6f7d70e (whole schematic IP, 80 reference
       cycles from preset release): settle_ns 140, lock_error_ns 0.0601, 50.46 CPU minutes, recorded
       in the loop document.
   * - R-29
     - A charge ratio of 0.95 with the loop gain at the low end of its budget, and a count error of
       one count in each of the two 128-cycle gain counts, put the lowest crossover near 1.40 MHz,
       under the 1.5 MHz floor.
     - high
     - The pump's charge ratio within 0.97 to 1.03, and the model bench's bandwidth and phase margin
       computed with the measured charge ratio and each gain count off by one count in the worse
       direction. More resolution for the gain counts if the crossover then falls under 1.6 MHz.
     - Model bench bandwidth and phase_margin rows, over the pump at its charge per pulse, each
       gain count one count off both ways, and both temperature ends after calibration at the
       other. The gain counts read the Johnson prescaler's state in 64-cycle windows, so one count
       is 0.78 MHz of output.
   * - R-30
     - The drift tracker adds bank capacitance as the die heats, so the oscillator gain falls to
       0.87 to 0.96 of its calibrated value at 125 C and rises as much at -40 C, taking the loop gain
       to 0.64 or 1.58 of nominal at the ends of the budget.
     - high
     - With each band step the drift tracker moves the pump code by the two bands' capacitance
       ratio through a fractional accumulator, and the model bench evaluates bandwidth and margin at
       -40 and 125 C after calibrating at the other end.
     - Logic bench code_step case and the drift case's code check, and the model bench's loop
       figures at -40 and 125 C after calibration at the other end, with the code moved as the
       drift tracker moves it.
   * - R-31
     - A cascoded pump at 1.14 V leaves about 10 mV between the window's top end (0.798 V) and the up
       side's compliance, and widening the devices would enlarge the switch nodes.
     - high
     - The pump bench's charge ratio at the window's ends at 1.14 V and at -40 and 125 C is the
       compliance criterion. The window may narrow to 0.35 to 0.65 of vdd if the stack needs it.
     - pump bench rows at 1.14 V, -40 and 125 C, at every corner.
   * - R-32
     - The 20 us lock budget did not close at slow: a longer bias wait, three R1 C1 of 1.73 us, a
       walk of up to three windows, settling to 100 ppm at the lowest gain and a quiet count of about
       96 cycles add up to 20.9 us.
     - high
     - A quiet count of at least 96 cycles, a walk that stops when the count error changes sign, a
       bias wait that ends on the monitor's first count in range, and shorter gain counts if the
       model's lock time passes 19 us.
     - Model bench lock_time row at every corner, and the logic bench's walk, bias_late and
       bias_no_count cases. The gain counts were shortened to 64-cycle windows that read the
       prescaler's state.
   * - R-33
     - The CPU table booked the tune bench at 55 CPU minutes against 115 measured, with no method
       that removed simulated time, and the faults at 31 where they reran 37.
     - high
     - The tune bench's simulated time cut (segments of 10 ns and dummy loads reduced to the next
       stage's input cells), booked at 75 CPU minutes, and every time-out three times the CPU time
       measured here.
     - README's CPU table and the wall time of a clean-clone CI run.
   * - R-34
     - The pump's charge rows asked for 0.97 to 1.03 of the DC current times the net width for
       pulses of 0.05 to 1 ns at 37 units and at the window's ends. For a pulse short against
       R1 C2 the kick on vp is the units times the unit current times R1 times the width over
       R1 C2, whatever the filter's impedance level: about 0.59 V for a 1 ns pulse at 37 units
       with the landed unit current, while 0.7 of vdd leaves 0.34 V to the rail at 1.14 V.
     - high
     - No fix in the pump. The two low charge rows are out of reach after three recorded attempts
       and are printed unmet with their figures. The loop is designed on the pump's charge per
       pulse: the model fits it from pulse pairs at each corner, the unit current is 73/54 higher
       so that the charge per pulse gives the sequencer's loop gain, and the charge ratio's spread
       over the pulse pairs of lock (0.61 to 0.80) is part of the gain budget.
     - Pump bench rows, printed unmet (pump_charge_low, pump_charge_low_supply) and met
       (pump_charge_high, pump_charge_high_supply). Model bench bandwidth and phase_margin over the
       charge family, loop bench model_agreement. Pump bench rows in the clean-clone CI run of 65432bc: 0.49 to 0.59 on the low rows, at most 0.909 on the high rows.
   * - R-35
     - A clean-clone CI run took 289 CPU minutes and 56 minutes of wall time on 8 cores, with 5.1
       cores busy on average. On a 2-core machine that is about 145 minutes, past the 120-minute
       limit of CI, before the drawn core, the spur bench and the flow add their runs.
     - high
     - Every bench within its line of the CPU table, the tune and loop benches carrying most of the
       cut, and the whole run under 190 CPU minutes before the drawn core, the spur bench and the
       flow (210 with them).
     - Each bench's CPU minutes in the README, from the clean-clone CI run of 65432bc: 174.9 CPU minutes and 37.7 minutes of wall time on six cores, and 166.6 CPU minutes and 86.0 minutes of wall time on two.
   * - R-36
     - At slow the loop bench's whole-IP run stopped on a timestep too small at 174 ns at its
       20 ps ceiling and ran again at 10 ps, which took 21 of the corner's 28 CPU minutes and left
       one core busy alone for the last ten minutes of the run. The cause was not known, so the
       same stop could come at another corner with no retry left.
     - medium
     - The cause was the testbench's drivers' supply, an ideal source whose branch held only a trap ringing of about 1 uA, which ngspice could not hold to its tolerance at a reference breakpoint. The supply carries a 1.2 kOhm bleed, and the rerun at 10 ps is gone, so a stopped run fails the bench.
     - Loop bench at every corner with transistor_step_ps = 20, in the clean-clone CI run of 65432bc, and the failure note on the whole-IP run at slow.
   * - R-37
     - The loop bench's divider fit read the feedback edges after 20 ns of a 46 ns run, which held
       one or two edges by the divider's start phase. At a crossing of the specification's ranges
       it held one, and the bench stopped before any loop run.
     - medium
     - The divider fit runs 81 ns, three feedback periods after its 20 ns cut, so it holds three edges at any start phase. The model bench's PFD and temperature readings were checked for the same fault and hold their edges by construction.
     - Unit tests with an edge just before and just after the cut (loop and model benches), and the loop bench at the slow corner at -40 C and 1.14 V by signoff sim, which read three divider edges and met every loop row (loop document).
   * - R-38
     - The CPU table booked the loop bench at 34 CPU minutes where it took 17 at typical and 23 at
       fast with no retry, had no line for the build and unit tests or the spur bench, and cut the
       tune bench by a step ceiling that its output buffers into 200 fF would hold down at every
       output edge.
     - high
     - The table rebased: loop at 45, build and tests at 4, spur at 6, the tune deck's buffers cut
       to their input cells before its ceiling is raised, and 210 CPU minutes in all.
     - The CPU table of the README against the architecture's budgets, from the clean-clone CI run of 65432bc. The tune deck's buffers are cut to their first inverter before its ceiling went to 30 ps.
   * - R-39
     - The band plan asked for 5 % range margin at the corners and crossings, but the drawn core's
       plan asked for it at the crossings alone and quoted 11 % of extraction loss. Band 0 at
       1.122 GHz (slow, -40 C, 1.14 V) holds 1.05 GHz only up to a loss of 6.4 %. Wiring adds fixed
       capacitance and compresses the bank's span, so one tail-current factor that lifts band 0 at
       the slow crossing and keeps band 63 under 0.76 GHz at the fast crossing exists only while the
       added capacitance stays under about 0.24 of band 0's node capacitance.
     - high
     - The 5 % margin binds at the corners and crossings. Beyond about 0.24 the fixed capacitance
       is cut or the bank's capacitors are scaled by the same factor, and the tail current
       re-centres the plan. The means is chosen from the first extracted core, with each ring
       node's extracted capacitance printed, before its layout script is frozen.
     - Core bench of the oscillator_core configuration on the first extracted core (clean-clone CI
       run of b43c3db): fmax 0.810 / 0.728 / 1.034 GHz at typ / slow / fast, a loss of 39 to 41 %.
       Most of it came from simulating Magic's split fingers and plain varactors, not from wiring:
       with the fingers merged and rfmode = 1 back on the varactors the loss is about 15 %, and the
       wiring is about 0.2 of band 0's node capacitance. The bank's capacitors were scaled by 1.2 in
       area and the ring tails raised by a third (failure note on the drawn core's extraction loss).
       Core bench and range bench on the extracted core in the clean-clone CI run of 8742901.
   * - R-40
     - With the pump at its charge per pulse the gain budget gains a factor of 0.82 to 1.08, and the
       calibration measures the window's mean gain, so the lowest local gain is about 2/(1 + r) of it
       for a window gain ratio r. At the 1.5 that the varactor row allows, slow's lowest crossover
       would fall to about 1.37 MHz. The model bench took the crossover at the window's ends only
       and applied one charge fit at both temperature ends.
     - high
     - The window gain ratio held to 1.25 at 0.3 to 0.7 of vdd in the bands nearest 0.80 and
       1.00 GHz, the model bench's crossover and margin at all five control voltages with the charge
       fit of each temperature end, and the sequencer's target centred on the measured charge ratio.
     - The varactor bench reads both bands at every corner and crossing (rows varactor_window and
       varactor_window_crossing, missed at 1.17 to 2.05 on the extracted core), and the model bench
       takes crossover and margin at five control voltages with the charge fit of each temperature
       end and the sequencer's constant at 95 for a ratio of 0.67. Clean-clone CI run of 8742901;
       the model rows at slow and fast are pending there (noise budget's own check).
   * - R-41
     - The window paragraph claimed that the pump holds its DC current within 3 % through every
       0.05 ns pulse and every 6-unit pulse, from a compliance sweep run before the unit current was
       raised by 73/54. Every kick is now 1.35 times larger, and the sinks need about 0.35 V at
       37 units against the 0.342 V of the window's low end at 1.14 V. The pump with its new
       reference has not been run at the fast, hot, low-supply crossing, nor with the PFD's 588 to
       608 ps reset pulse.
     - medium
     - The compliance sweep and the pulse-pair fit rerun at the landed current at 1.14 V, -40 and
       125 C and at that crossing, and the window paragraph restated from them. If the down current
       droops at 0.342 V, the window's low end rises or the sinks widen.
     - Pump compliance tool (tools/pump_compliance.py) and the pump bench through signoff sim at
       1.14 V, -40 and 125 C at each process, at the fast, hot, low-supply crossing and with the 608 ps
       reset, recorded in the crossings page: no DC droop at 0.342 V, the 37-unit 0.05 ns down pulse
       falls 2.4 to 3.1 %. Raising the window's low end is not done (pending under crossings).
   * - R-42
     - After a full-window vctrl step the oscillator overshoots by 5 to 6 % of the step and keeps a
       tail of 2 to 4 % for 20 ns and 0.5 % at 80 ns (slow, band 21), because the step couples
       through the varactor channels into the shared gate-bias nets vvar_high and vvar_low, which
       recover over about 60 and over 100 ns. The model's grid reads its control voltages in 13 ns
       segments straight after a band change, so at slow its window span is 10 to 19 % under the
       tune bench's, and at a crossing its lowest crossover read 1.38 MHz against the 1.5 MHz floor.
     - high
     - The gate-bias nets made stiff enough that a step leaves the frequency within 0.5 % of the
       step after 20 ns, every bench that fits or reads the static tuning waits out what remains or
       approaches each point in small steps, and the model's table is printed against a
       long-settled run within 5 % in local gain. The varactor row also runs at the crossing
       temperatures and supplies.
     - Oscillator tail deck (tools/oscillator_tail.py, outside CI): 0.15 / 0.27 / 0.30 % of the step
       after 20 ns at slow / typ / fast with the stiff gate biases, schematic core (failure note on
       the oscillator's static tail). The model bench prints its table against 60 ns holds
       (table_gain_error_pct) and the varactor rows run at every corner and crossing, in the
       clean-clone CI run of 8742901. The other benches' short segments are pending under
       oscillator-static-tail.
   * - R-43
     - ss, -40 C, 1.14 V: vbn_ring 21 mV low for tens of us after power-up, so calibration set
       cal_fail at N = 20.
     - high
     - bias_hold shorts the tails' filter from reset until release.
     - settle bench rows; logic bench power-up cases
