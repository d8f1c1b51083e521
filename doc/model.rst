Real-number model
=================

The real-number model closes the loop around the logic (``anitri_logic``) with one SystemVerilog
module for each analog block in ``model/``. The blocks exchange real values through real ports and
are written as their equations read. They run in Icarus Verilog 13 (``iverilog -g2012``), which
compiles the whole testbench in about a second and supports real ports, automatic tasks forked with
``join_none`` and string handling for the oscillator table. The logic's own reset test runs in the same
simulator. Verilator 5 would run faster but needs a C++ build of about a minute for every run folder,
and the drift ramp already runs in well under a minute in Icarus.

Every time is kept in nanoseconds at a precision of 1 fs. Parameters are read in SI units.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Equation
   * - ``pfd``
     - A rising ``ref_clk`` edge sets ``up`` and a rising ``fb_clk`` edge sets ``dn``. Once both are
       set, both clear ``reset_delay`` later, and edges that arrive during that pulse or while
       ``preset`` is asserted are lost. At the second edge of a pair, ``narrow`` = (t2 - t1 <
       ``narrow_window``) and ``wide`` = (t2 - t1 < ``wide_window``). A lone edge clears ``narrow``
       after ``narrow_window`` and ``wide`` after ``wide_window``.
   * - ``charge_pump``
     - i = (code + ``offset_units``) x ``unit_current`` x (up - dn), with code the logic's ``gain``.
   * - ``preset_switch``
     - While ``preset`` is asserted, i = (v_tap - vp) / ``preset_resistance`` into the pump node, with
       v_tap = ``tap_low``, ``tap_centre`` or ``tap_high`` for ``preset_tap`` = 0, 1 or 2.
   * - ``loop_filter``
     - C1 dv1/dt = (vp - v1) / R1, C2 dvp/dt = i + i_preset - (vp - v1) / R1 - (vp - vctrl) / R3,
       C3 dvctrl/dt = (vp - vctrl) / R3.
   * - ``window_comparator``
     - ``hi`` = vctrl > ``window_high``, ``lo`` = vctrl < ``window_low``.
   * - ``oscillator``
     - f = F(band, vctrl) x (1 + tc (T - 25) + tc2 (T - 25)^2) x max(0, 1 + k e), with F interpolated
       linearly in vctrl from the oscillator table and held at the table's end voltages, and k and e
       from ``tail_bias``. The phase in output cycles grows as phi(t) = phi(t0) + f (t - t0), with f
       held between updates.
   * - ``tail_bias``
     - e, vbn_ring's distance from its operating point in lock, follows the bias table from power-up
       while ``bias_hold`` has not yet fallen. At its first fall e steps by ``release_step`` and
       decays as exp(-t / ``release_time_constant``). A later rise takes e back to the table's last
       value with ``held_time_constant``. k is ``gain_per_v``, the ring's relative gain on its tail
       bias at the operating point, so far below it the factor is a first-order estimate, clamped at
       0 while the bias starts. Without a table e and k are 0.
   * - ``divider``
     - ``fb_clk`` rises ``divider_delay`` after phi reaches each multiple of N = 16 + p and stays high
       for N/2 cycles (rounded down). N is taken at each rising edge.
   * - ``prescaler``
     - ``mon_clk`` toggles when phi reaches 0.25 + 4k, because it is fed from the 90 degree output,
       so its frequency is f / 8.

The filter is solved exactly between updates. With its inputs held, the state moves as
x(t + h) = exp(A h) x(t) + A^-1 (exp(A h) - I) b, which is summed as a series of twelve terms over
pieces short enough that the largest row sum of A times the piece stays under 0.5. The matrix for the
fixed step (``time_step``, 0.25 ns by default) is cached and renewed when the preset conductance
changes. The filter updates at every change of pump current or preset and at every fixed step, and the
oscillator sees vctrl at those instants. A step of 0.25 ns is short against the poles at 41 and 90 MHz
(time constants of 3.9 and 1.8 ns).

Divided clocks are made from the phase, never from output edges. At every oscillator update, the
divider and the prescaler compute the time at which phi reaches their next transition,
t = t0 + (phi_next - phi(t0)) / f, and wait for it. A later update replaces the pending wait.

Parameters
----------

Every model parameter is a plusarg in SI units, read with ``$value$plusargs``. The oscillator table is
named by ``+osc_table=PATH``. Its first line is ``# volts V0 V1 ... Vk`` with the control voltages in
ascending order, and each of the next 64 lines is ``band F0 F1 ... Fk`` with the output frequency in Hz
at 25 C, for bands 0 to 63. Comment lines may come before it. A missing, short, unordered or
unreadable table stops the run.

The bias table is named by ``+bias_table=PATH`` and is given to the power-up cases alone. It holds
the four named values of ``tail_bias`` as ``name value`` lines and then rows of seconds since the end
of the supply ramp and volts from the operating point. ``benches/lib/bias_table.py`` writes it from
the settle run of the bias cell (the bias cell with the tails' gates from a 10 ns ramp, the hold high
until 13 us, run on to 43 us): the release step and time constant from a straight line through the
logarithm of the error from 0.3 us after the release, the held time constant from the error's last
approach to its held value, and the rows thinned to keep interpolation within 10 ppm of frequency.
A missing, incomplete or unreadable bias table stops the run.

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 22 24

   * - Plusarg
     - Unit
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - vdd
     - V
     - 1.20
     - 1.14
     - 1.26
   * - window_low, tap_low
     - V
     - 0.36
     - 0.342
     - 0.378
   * - tap_centre
     - V
     - 0.60
     - 0.57
     - 0.63
   * - window_high, tap_high
     - V
     - 0.84
     - 0.798
     - 0.882
   * - unit_current
     - A
     - 8.23e-6
     - 7.81e-6
     - 8.64e-6
   * - offset_units
     - units
     - 6
     - 6
     - 6
   * - r1, c1, c2, r3
     - Ohm, F
     - 11.99e3, 39e-12, 0.324e-12, 2.2e3
     - same
     - same
   * - c3 (own 0.351 pF and the control load)
     - F
     - 0.796e-12
     - 0.759e-12
     - 0.855e-12
   * - reset_delay
     - s
     - 379e-12
     - 531e-12
     - 278e-12
   * - narrow_window, wide_window
     - s
     - 1e-9, 5e-9
     - same
     - same
   * - divider_delay
     - s
     - 0.5e-9
     - 0.7e-9
     - 0.4e-9
   * - temp_coefficient, temp_coefficient2
     - 1/K, 1/K^2
     - -1e-3, 0
     - same
     - same
   * - temperature
     - C
     - 25
     - 125
     - -40
   * - temperature_ramp
     - C/us
     - 0 (fixed)
     - same
     - same

``preset_resistance`` (Ohm, 2 kOhm by default) is read by the preset switch in the same way and is
not written by the parameter sets.

``base_capacitance`` (band 0's total capacitance in bank steps) is not a plusarg of the models but a
parameter of the logic. The runner reads it from the set and compiles the testbench with it as
BASE_CAPACITANCE, once for each distinct value, and a set without it fails. The placeholder sets
take it from the same line fit of their own tables (31.24, 29.15 and 35.66 at typical, slow and
fast).

Each corner has its own folder in ``model/params/``, which holds ``plusargs.txt`` (one
``+name=value`` a line, ``#`` starting a comment) and ``osc_table.txt``. The sets now committed are
placeholders, written by ``model/make_params.py`` from figures of the schematic: the range at the window's
ends from the tune bench (fmin, fmax), the oscillator gain at the 1 GHz band, the largest band step,
the control load, the filter values and the PFD reset pulse. Band centres fall from the fastest to the
slowest band by steps that shrink linearly from the largest measured step. Each band's tuning curve
has the measured relative gain inside the window and half of it outside. The temperature coefficient
(-0.1 %/K) and the divider delays are assumed values, and the table is divided by the temperature
factor at the corner's own temperature, so that the corner's figures hold there. The fitting bench
replaces these sets with fitted ones in the same format and folders. A fitted set takes
``unit_current`` and ``offset_units`` from the charge that the schematic pump delivers in short pulse
pairs at mid-supply, not from its DC current, so the model's pump moves vp as the transistor pump does
near lock (see the model fits page, section Block runs). The placeholder sets above still hold the DC
figures. ``model/params/ss_1p14V_m40C_wcs`` is a fitted set, with its bias table, written by the model
bench at slow transistors, -40 C, 1.14 V and worst-case passives (``signoff sim signoff/anitri.toml
model --corner slow_1p14V_125C --at temp=-40 --at vdd=1.14``, then the run folder's ``params``
copied), and each of its files names the commit in its first line.

Runner
------

``model/simulate.py`` compiles the testbench with the models and ``rtl/`` into one run folder and
runs one case there. ``LoopBench(folder).run(case, parameters, plusargs)`` returns the figures that
the case prints as ``name = number`` lines. It raises ``SimulationError`` on a compile error, a
non-zero exit, a time-out, a missing figure or a figure that is not a number, and ``CheckFailure``
(which keeps the figures) when a check of the case failed. Extra plusargs are placed ahead of the
parameter set, so they override it. From the shell::

    python3 model/simulate.py lock model/params/typ_1p20V_25C build/model/run +divide=16

Closed-loop cases
-----------------

The testbench (``model/tests/loop_tb.sv``) selects its case with ``+case=NAME``. Bench settings are
``+divide`` (N), ``+ref_frequency`` (Hz, 50 MHz by default), ``+start_phase`` (the oscillator's
starting phase in output cycles, which sets the counter phase) and ``+time_step``. The ramp cases take
their rate from ``temperature_ramp``, and a set that holds the temperature fixed (0) runs them at 1 C/us. Lock time runs from
the write of the enable bit to the rising edge of ``locked``. The logic bench (``benches/logic.py``)
runs every case below at the typical set, the lock case also at the slow and fast sets, and then the
logic's reset test.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Case
     - Set-up and checks
     - Result at typ_1p20V_25C
   * - ``lock``
     - N = 16 and 20 from enable. Lock within 60 us, output within 100 ppm of N times the reference
       over the 100 cycles after the lock flag and within 10 ppm 5 us later, no loss, no cal_fail and lock shown in the status register
     - 15.96 us (band 37, code 8) at N = 16 and 17.36 us (band 24, code 8) at N = 20
   * - ``cal_above``
     - 100 MHz reference at N = 20, a target of 2 GHz above the fastest band. cal_fail and no lock
     - cal_fail set at band 0
   * - ``cal_below``
     - 30 MHz reference at N = 16, a target of 0.48 GHz below the slowest band. cal_fail and no lock
     - cal_fail set at band 63
   * - ``mon_stopped``
     - ``mon_clk`` held low after lock. ``fmon_alarm`` within 10 us
     - alarm after 2.6 us
   * - ``mon_offset``
     - ``mon_clk`` replaced after lock by a clock 2 % above the output's eighth, while the loop stays
       locked. ``locked`` cleared within 8 us and the loss recorded in the status register
     - lock cleared after 1.4 us, loss recorded
   * - ``ref_stopped``
     - ``ref_clk`` stopped after lock. ``locked`` cleared and ``fmon_alarm`` raised within 5 us,
       ref_lost in the status register once the reference returns
     - 0.54 us, ref_lost recorded
   * - ``divide_change``
     - N written from 20 to 16 while locked. ``locked`` cleared within 1 us, relock within 60 us at
       16 times the reference
     - relock after 15.8 us in band 37
   * - ``band_edge``
     - The temperature puts the target halfway between two adjacent bands at the centre tap, and the
       counter phase is swept over one prescaler period (``start_phase`` 0 to 7). Of every pair of
       adjacent bands and both roots of the temperature factor, the temperature inside -40 to 125 C
       nearest 25 C is taken (edge_found = 1, edge_band, edge_temperature). Lock within 60 us. When no
       temperature in the range gives an edge, the case prints edge_found = 0 and a note and does not
       lock
     - worst 16.66 us at N = 16 (band 37 or 38) and 18.06 us at N = 20 (band 24 or 25)
   * - ``end_fast``
     - The target in band 1 at -40 C, then heated to 60 C at 1 C/us. The band ends at 0 without
       wrapping, never rises, and end_fast is set
     - band 0, end_fast set
   * - ``end_slow``
     - The target in band 62 at 125 C, then cooled to 25 C at 1 C/us. The band ends at 63 without
       wrapping, never falls, and end_slow is set
     - band 63, end_slow set
   * - ``drift``
     - Lock at N = 20 at the end of -40 to 125 C from which the temperature factor moves furthest
       (-40 C when both ends give the same), with the target at the centre tap of the band nearest
       1.0 GHz there, then to the other end and back at 1 C/us (330 us). No slip, no loss of lock, at
       least one band step, and the output back within 0.5 % in 2 us after every band step
     - start at -40 C, 0 slips, 0 losses, 0.099 us, 12 band steps
   * - ``power_up``
     - Power-up at time 0 with the bias table, the logic's reset from time 0 and enable written 1 us
       later, at the divide ratio given. Lock within 20 us of enable and no cal_fail. The logic bench
       runs it at N = 16 and 20 on the set fitted at slow transistors, -40 C and 1.14 V
       (``model/params/ss_1p14V_m40C_wcs``), and the model bench at N = 16 and 20 at its corner
     - set fitted at slow, -40 C, 1.14 V: 14.70 us (band 11) at N = 16 and 14.56 us (band 1) at N = 20 (model, logic bench run by hand on commit 96c80ff, and powerup_lock_us 14.699 in the clean-clone CI run of afc19eb)

The lock case at each corner's set gave these figures (model, placeholder parameters, logic bench
run by ``signoff sim`` on commit d1ff9a1, lock detector's quiet count of 64 cycles).

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 10 10 18 18

   * - Set
     - N
     - lock_us
     - band
     - code
     - error after lock (ppm)
     - error 5 us later (ppm)
   * - typ_1p20V_25C
     - 16
     - 16.60
     - 37
     - 8
     - 16
     - 0
   * - typ_1p20V_25C
     - 20
     - 18.00
     - 24
     - 8
     - 16
     - 0
   * - slow_1p14V_125C
     - 16
     - 15.94
     - 34
     - 9
     - 0
     - 0
   * - slow_1p14V_125C
     - 20
     - 16.60
     - 22
     - 10
     - 16
     - 0
   * - fast_1p26V_m40C
     - 16
     - 18.84
     - 48
     - 9
     - 13
     - 0
   * - fast_1p26V_m40C
     - 20
     - 17.38
     - 31
     - 9
     - 16
     - 0

A cycle slip is counted when the phase error, (phi - phi0) / N minus the count of reference edges since
the ramp began, moves one reference period away from where it stood after the last slip. The recovery
of a band step ends with the last feedback period, between that step and the next, whose mean output
frequency lies more than 0.5 % from N times the reference. A loss is a falling edge of ``locked``.

The error after lock comes mostly from the loop's own settling, because the preset leaves C1 at the
centre tap and the chosen band can need vctrl up to about 60 mV away from it. Swept over the counter
phase (``start_phase`` 0, 2, 4 and 6 at each set), the largest error after lock was 98 ppm (fast set,
N = 16, band 47) while the lock detector declared lock after 32 quiet cycles, and with the set fitted
at fast it reached 112 ppm. With 64 quiet cycles the loop is 0.64 us further into the tail of R1 C1
when the flag rises, and the largest error in the table above is 16 ppm. An earlier sequencer released the preset after a
hold of 1.4 us, 2.5 time constants of C1 with R1 and the assumed 2 kOhm preset switch, and left C1
17 mV above the centre tap. The lock at N = 16 with the slow set then read 138 ppm and missed. The
hold is now five time constants (see the logic page, section Sequencer), and C1 is released within
2 mV of the centre tap.

With the earlier sequencer, the lock at N = 20 with the typical set gave the same lock time and
band at fixed steps of 0.1, 0.25 and 0.5 ns, with the frequency error after lock within 0.6 ppm, and
the drift figures at 0.1 ns equalled those at 0.25 ns. With the set fitted at fast, the lock and
band_edge cases (N = 16 at counter phases 2 and 4, N = 20 at phases 0 and 7) gave the same lock times,
bands and codes at 0.5 and 1 ns as at 0.25 ns, with the error after lock within 0.6 ppm, and the
drift case gave the same slips, losses and band step with the recovery time within 0.2 ps, in 20 CPU
seconds at 1 ns against 39 s at 0.25 ns. The model bench therefore runs its cases at 1 ns, where the
oscillator's view of vctrl lags by half a step (0.5 deg at 2.5 MHz). The figures of the case and lock
tables come from the model with the placeholder parameter sets, run by the logic bench at 0.25 ns in
about 2 CPU minutes, of which the drift ramp takes about 40 s.
