Monitor bench
=============

The monitor bench (``benches/monitor.py``) judges the frequency monitor through the transistor
prescaler. A swing amplifier, fed from a 500 ohm source, drives ph90 into the prescaler as the core
does, and the prescaler's output runs the frequency_monitor RTL in Icarus through d_cosim, with
the reference, reset and controls from SPICE sources through an adc_bridge. Each case runs one
64-cycle window in monitor mode and reads the first count and flag that the harness prints.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Input on ph90
   * - 16_exact, 16_high, 16_low
     - 0.80 GHz, and 2 % above and below it
   * - 20_exact, 20_high, 20_low
     - 1.00 GHz, and 2 % above and below it

The six cases run side by side, each in its own folder with its own copy of the compiled harness
(``doc/failures/monitor-shared-harness.md``).

Deck
----

The phase source has tanh-shaped edges of 40 ps from 10 to 90 %, the same as the 50 ps ramps of
the pulse source that it replaced. A pulse source puts a breakpoint on each corner of its ramps,
and every breakpoint cuts the time step, four times a cycle. The tanh source needs 16 % fewer time
points. The largest time step is a fiftieth of the input period.

The loads on ph90 are cut to their input cells:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Load in the core
     - In the deck
   * - Output buffer into 200 fF
     - Its first inverter (``oscillator.first_stage``)
   * - Dummy first divider stage (div23_tspc)
     - Unchanged
   * - Wire loads of the core and the oscillator
     - Unchanged, 8 fF and 5 fF
   * - The logic's clock input (sg13g2_buf_1) on mon_clk
     - Its first inverter

The reference drives ref_clk directly, since only the counter reads it. The reset spans the
first reference edge, because the counter's flops are cleared only by a falling reset or a clock
edge inside it (a release at 2 ns left the watchdog's heartbeat unknown, and the reading came with
a lost reference). ngspice lowers trtol to 1 when any XSPICE device is present, so the deck sets
xtrtol to 7.

Checks of the cuts
------------------

Each cut was checked on the schematic in a 200 ns transient of the analog part alone, against the
deck with the whole dummy stage, output buffer and 200 fF. The shifts are the mean change of the
ph90 crossings of half of vdd after 50 ns, and every single edge lies within 0.25 ps of the mean.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change, case
     - Rising (ps)
     - Falling (ps)
     - CPU s per 200 ns
   * - None, typ_1p20V_25C, 0.80 GHz
     - 0
     - 0
     - 18.4
   * - Dummy stage as 11.5 fF, typ_1p20V_25C, 0.80 GHz
     - -0.13
     - 0.25
     - 10.3
   * - Dummy stage as 11.5 fF, slow_1p14V_125C, 1.02 GHz
     - 0.38
     - 0.93
     - 10.7 (20.5 whole)
   * - Dummy stage as 11.5 fF, fast_1p26V_m40C, 1.02 GHz
     - -0.30
     - -0.18
     - 11.9 (22.9 whole)
   * - Dummy stage and output buffer cut, typ_1p20V_25C, 0.80 GHz
     - 0.03
     - 0.30
     - 10.0
   * - Every cut, the direct reference and the tanh source, typ_1p20V_25C, 0.80 GHz
     - 1.77
     - 2.31
     - 7.9
   * - The same at a 25 ps step, typ_1p20V_25C, 0.80 GHz
     - 3.61
     - 3.44
     - 6.7

Removing the dummy stage altogether moved the edges by 9 ps, and its input capacitance puts them
back within 1 ps at every corner. The deck has since put the whole dummy stage back, because an
ideal capacitor in place of a block's input is not a device of the kit. The results below were run
with the 11.5 fF in its place, and the deck with the whole stage was run once at typical after
them (end of this page). The tanh source moves the edges by about 2 ps, a fixed delay,
and the coarser step by about 1.5 ps more. The monitor counts edges in a 1.28 us window, so
delays of a few ps cannot move a count.

Results
-------

Every figure below is from the schematic, run by ``signoff sim`` at each corner on commit 6969283,
the deck above, with the six cases side by side on two cores. The CPU minutes before are those of
the same bench on 768b1cb, the deck with the pulse source and the whole loads, run at typical on the
same machine, and of the clean-clone CI run of 67bb441.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - Counts 16 exact, high, low
     - 128, 130, 126
     - 128, 130, 126
     - 128, 131, 125
   * - Counts 20 exact, high, low
     - 160, 164, 157
     - 160, 163, 156
     - 160, 163, 156
   * - count_error, offset_flag, false_flag
     - 0, 1, 0
     - 0, 1, 0
     - 0, 1, 0
   * - CPU minutes before (768b1cb here, CI run of 67bb441)
     - 14.06, 13.73
     - 13.50 (CI run)
     - 14.55 (CI run)
   * - CPU minutes
     - 4.58
     - 4.42
     - 4.64

At typical the counts and flags of every case are those of the deck before the change.

With the whole dummy stage back (``signoff sim`` at typ_1p20V_25C with the deck of commit 4b1e2d4,
schematic) the counts and flags are again 128, 130, 126 and 160, 164, 157 with count_error 0,
offset_flag 1 and false_flag 0, in 11.25 CPU minutes, because the dummy stage's flip-flop takes
about as much time as the rest of the deck. The bench's time-out is 36 minutes, about three times
that. The other corners were not run with the whole stage.
