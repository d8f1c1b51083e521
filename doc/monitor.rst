Monitor bench
=============

The monitor bench (``benches/monitor.py``) judges the frequency monitor through the transistor
prescaler. A swing amplifier, fed from a 500 ohm source, drives ph90 into the prescaler as the core
does, and the prescaler's four state bits (mon_clk and mon_state[3:1]) run the frequency_monitor
RTL in Icarus through d_cosim, with the reference, reset and controls from SPICE sources through an
adc_bridge. Each case runs one 64-cycle window in monitor mode and reads the first count and flag
that the harness prints, with the cycle count that the monitor reads from the prescaler's state over
the same window.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Input on ph90
   * - 16_exact, 16_low
     - 0.80 GHz, and 2 % below it
   * - 20_exact, 20_high
     - 1.00 GHz, and 2 % above it

The offset cases take one direction at each ratio, so both signs of the flag are checked. The
cycle_error figure is the largest distance of a cycle count from 64 N times the input's ratio to
N times the reference (1024, 1003.52, 1280 and 1305.6 cycles). The four cases run side by side, each in its own folder with its own copy of the compiled harness
(``doc/failures/monitor-shared-harness.md``).

Deck
----

The phase source has tanh-shaped edges of 40 ps from 10 to 90 %, the same as the 50 ps ramps of
the pulse source that it replaced. A pulse source puts a breakpoint on each corner of its ramps,
and every breakpoint cuts the time step, four times a cycle. The tanh source needs 16 % fewer time
points. The largest time step is a twenty-fifth of the input period, because the monitor counts
edges and reads no crossing time.

The loads on ph90 are cut to their input cells:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Load in the core
     - In the deck
   * - Output buffer into 200 fF
     - Its first inverter (``oscillator.first_stage``)
   * - Dummy first divider stage (div23_tspc)
     - Its twelve clocked gates as one pmos and one nmos at 5/6 of their widths, with source, drain
       and body on the rail (``monitor.gate_replica``)
   * - Wire loads of the core and the oscillator
     - Unchanged, 8 fF and 5 fF
   * - The logic's clock input (sg13g2_buf_1) on mon_clk
     - Its first inverter
   * - Wires of the four state bits
     - Unchanged, 10 fF each

The reference drives ref_clk directly, since only the counter reads it. The reset spans the
first reference edge, because the counter's flops are cleared only by a falling reset or a clock
edge inside it (a release at 2 ns left the watchdog's heartbeat unknown, and the reading came with
a lost reference). ngspice lowers trtol to 1 when any XSPICE device is present, so the deck sets
xtrtol to 7.

Checks of the cuts
------------------

The replica was checked on the schematic in a 200 ns transient of the analog part alone at
typ_1p20V_25C and 0.80 GHz, with the Johnson prescaler, against the deck with the whole dummy
stage. The shifts are the mean change of the ph90 crossings of half of vdd after 50 ns. The whole
stage divides by two, so its load alternates from cycle to cycle, and single edges spread by up to
2.3 ps about the mean.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Dummy stage in the deck
     - Rising (ps)
     - Falling (ps)
     - CPU s per 200 ns
   * - Whole div23_tspc
     - 0
     - 0
     - 15.2
   * - Replica at the whole clocked widths (6 and 3 um)
     - 1.75
     - 1.50
     - 10.4
   * - Replica at 5/6 (5 and 2.5 um)
     - 0.02
     - -0.10
     - 10.5

The CPU seconds were read beside other runs and are comparable only with each other. The earlier
checks of the output buffer's and clock buffer's cuts, the direct reference and the tanh source, on
the ripple prescaler, moved the edges by 2.3 ps at most. The monitor counts edges in a 1.28 us
window, so delays of a few ps cannot move a count.

Results
-------

Every figure below is from the schematic, run by ``signoff sim`` on commit cea574a with the deck
above and the four cases side by side, typical and fast at the same time on three cores beside
other runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (schematic)
     - typ_1p20V_25C
     - fast_1p26V_m40C
   * - Counts 16 exact, low
     - 128, 126
     - 128, 126
   * - Counts 20 exact, high
     - 160, 163
     - 160, 163
   * - Cycle counts 16 exact, low
     - 1024, 1004
     - 1024, 1003
   * - Cycle counts 20 exact, high
     - 1280, 1305
     - 1280, 1305
   * - count_error, offset_flag, false_flag
     - 0, 1, 0
     - 0, 1, 0
   * - cycle_error (cycles)
     - 0.60
     - 0.60
   * - CPU minutes
     - 4.92
     - 5.38

The slow corner was not run. On commit c455ebf, with the six cases, the whole dummy stage and a
step of a fiftieth of the period, the bench read the same counts at typical (128, 131, 126 and 160,
163, 156, flags as expected) and cycle counts of 1024, 1044, 1003 and 1280, 1305, 1254, within 0.6
of exact, in 13.98 CPU minutes (``doc/failures/monitor-johnson-cpu-time.md``).
