Prescaler and monitor bench
===========================

The prescaler (``cells/prescaler.sch``) is a self-correcting Johnson counter of four TSPC
flip-flops, all clocked by ph90, which divides by 8 and steps through eight states that differ in
one bit. Each flip-flop is the div23_tspc's plain three-stage TSPC cell, which stores the inverse of
its input, so bits 1 and 3 are held inverted and every link of the ring but the first is a wire. A
static AOI gate ahead of the first flip-flop, d0 = !((r0 & s2) | r3), gives the ring's one inversion
and sends the eight unused states back into the count within five input cycles (checked from every
one of the 16 states at fast and 1.75 GHz). The four states leave through static inverters, because
each TSPC output floats while ph90 is low.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Meaning
   * - in
     - in
     - ph90 (or another phase for a dummy)
   * - s0
     - out
     - mon_clk, rises once every 8 input cycles
   * - s1, s2, s3
     - out
     - mon_state[3:1]. With bits 1 and 3 inverted the four bits count 1000, 1100, 1110, 1111, 0111,
       0011, 0001, 0000 (s0 first) from the input cycle in which mon_clk rises
   * - vdd, vss
     - supply
     -

The dummies on ph0, ph180 and ph270 are the same cell with its state left open. Every flip-flop is
clocked by the phase, so a smaller cell would not load the phase as the monitor's does
(``doc/failures/prescaler-cut-johnson.md``), and the oscillator decks keep the whole cells too.

.. list-table:: Cell bench ``benches/cells/prescaler_divide.sp``, schematic, commit f6a949e
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - Ratio at 1.02 and 2 GHz
     - 8, 8
     - 8, 8
     - 8, 8
   * - Supply power at 1.02 GHz (mW)
     - 0.0176
     - 0.0154
     - 0.0203
   * - Input capacitance (fF)
     - 6.70
     - 6.16
     - 7.10

The supply power leaves out the input's own charge, which the phase's driver supplies (6.7 fF at
1.2 V and 1.02 GHz is about 0.010 mW more), so the cell takes about 0.03 mW against its budget of
0.4 mW. The ripple prescaler before it read 4.12 fF and 0.0189 mW at typical. In a test deck with
a kit inverter driving the input, the counter divided by 8 up to 1.8 GHz at slow_1p14V_125C and
3.0 GHz at fast_1p26V_m40C, against the 1.20 and 1.74 GHz that band 0 reaches at the window's high
end. An oscillator deck at typical (band 13 at 0.6 V, dividers cut to their input cells) ran 96 ppm
slower with the whole Johnson prescalers on the four phases than with the ripple prescalers cut to
their first stage, read 0.993560 GHz against 0.993558 GHz with every load whole, and took 40.8 CPU
seconds against 32.3, so the oscillator decks of the tune, range, varactor, loop and model benches
will take about a quarter longer.

Monitor bench
-------------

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

CPU time
--------

Almost all of the bench's time is spent evaluating the transistors, and most of those are the
prescaler under test (50 of the deck's 62). In the 16_low case at typ_1p20V_25C (commit 22f52fb,
run by hand, one core), the run took 41.6 s, of which 38.1 s went to loading the matrix and 1.6 s
to factoring and solving it, over 41477 time points (6142 rejected) and 180540 iterations. The
same deck without the counter and its bridge took 37.2 s. The iterations follow the input's edges
rather than the step: at a twelfth of the period the run had 25048 points but 178140 iterations and
took 3 % less, and KLU saved 2 %. The time is therefore set by the number of input cycles in the
64-cycle window, which the rows fix.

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

Every figure below is from the schematic, run by ``signoff sim`` one corner at a time on three cores
(typical and slow on commit 34119dd, fast on 93af294, whose bench is that of cea574a), with the four
cases side by side.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic)
     - typ_1p20V_25C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - Counts 16 exact, low
     - 128, 126
     - 128, 126
     - 128, 126
   * - Counts 20 exact, high
     - 160, 163
     - 160, 163
     - 160, 163
   * - Cycle counts 16 exact, low
     - 1024, 1004
     - 1024, 1004
     - 1024, 1003
   * - Cycle counts 20 exact, high
     - 1280, 1305
     - 1280, 1305
     - 1280, 1305
   * - count_error, offset_flag, false_flag
     - 0, 1, 0
     - 0, 1, 0
     - 0, 1, 0
   * - cycle_error (cycles)
     - 0.60
     - 0.60
     - 0.60
   * - CPU minutes
     - 5.19
     - 4.06
     - 4.76

Other runs shared the machine, and the CPU minutes of the same deck move by about 10 % with
their load: on cea574a, with typical and fast run at the same time, typical took 4.92 and fast 5.38.
The bench's time-out of 17 minutes is three times the largest of these.

On commit c455ebf, with the six cases, the whole dummy stage and a step of a fiftieth of the
period, the bench read the same counts at typical (128, 131, 126 and 160,
163, 156, flags as expected) and cycle counts of 1024, 1044, 1003 and 1280, 1305, 1254, within 0.6
of exact, in 13.98 CPU minutes (``doc/failures/monitor-johnson-cpu-time.md``).
