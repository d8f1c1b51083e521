Crossings
=========

The three corners of the limits file pair slow transistors with a hot die, a low supply and
worst-case passives, and fast transistors with a cold die, a high supply and best-case passives.
The specification's ranges also allow the crossings of these, and before the corners count as
closed each block's shortest bench is run once at them, outside CI. A block that stops working or
misses its design figure at a crossing is listed in the pending list with its figure.

Crossing headers
----------------

``tools/corner_header.py`` writes the header of a corner of the limits file, or of a crossing
whose name spells out its process, supply, temperature and passives. ``ss_1p14V_m40C_wcs`` is slow
transistors at 1.14 V and -40 C with worst-case rppd, rsil, rhigh and cap_cmim. A second suffix
sets the capacitors apart from the resistors (``ff_1p26V_m40C_wcs_bcs``), and a name with no
suffix takes the typical passives. Any first-cut deck then runs at a crossing with, for example::

    make bench-prescaler_divide CORNER=ss_1p14V_m40C_wcs

The crossings below were run:

=====================  =======  =======  ======  ==========  ====================================
Crossing               Process  vdd (V)  T (C)   Passives    Case
=====================  =======  =======  ======  ==========  ====================================
ss_1p14V_m40C_wcs      ss       1.14     -40     wcs         slow and cold
ff_1p14V_125C_bcs      ff       1.14     125     bcs         fast and hot at low supply
ss_1p14V_125C_bcs      ss       1.14     125     bcs         slow transistors, fast passives
ff_1p26V_m40C_wcs      ff       1.26     -40     wcs         fast transistors, slow passives
=====================  =======  =======  ======  ==========  ====================================

Unchanged blocks
----------------

Each block's first-cut deck in ``benches/cells/`` was run once at each crossing on the schematic
with estimated wire loads, one ngspice run on one core. The divider's speed search and the PFD's
windows take about three minutes each, so they were run at the slow and cold crossing only, and
the shorter ratio and reset decks everywhere.

Design figures
~~~~~~~~~~~~~~

================  ==============================  ==============================================
Block             Deck                            Design figure
================  ==============================  ==============================================
Divider           divider_ratios                  divides by exactly N = 16 to 20 at 1 GHz
Divider           divider_fmax                    divides N = 16, 17 and 20 above 1.05 GHz
Prescaler         prescaler_divide                divides by 8 at 1.02 GHz and at 2 GHz
PFD               pfd_reset                       no dead zone at 5 ps, reset pulse within the
                                                  0.55 ns of both pump currents that the pump
                                                  was sized for (531 ps at the slow corner)
PFD               pfd_windows                     narrow window about 1 ns, wide about 5 ns
Window            window_comparator_thresholds    thresholds at 0.3 and 0.7 of vdd
Output buffer     output_buffer_swing             full swing into 200 fF
Filter            loop_filter_impedance           zero near 0.34 MHz, R1 C1 and C2 as planned
Combiner          combiner_swing                  full swing at the amplifier output, duty
                                                  near 50 % at 0.8 and 1.0 GHz
================  ==============================  ==============================================

Results
~~~~~~~

Figures from the schematic. "Works" means that the block does its function at the crossing,
"meets" that it also holds its design figure. The prescaler rows are of the Johnson divide-by-8,
run with ``make bench-prescaler_divide`` on commit cb26132, about 0.9 CPU minutes a run.

=============  ====================  ===================================================  =====  =====
Deck           Crossing              Figures                                              Works  Meets
=============  ====================  ===================================================  =====  =====
divider        ss_1p14V_m40C_wcs     N = 16 to 20 exact, 12.2 fF input, 227 ps delay      yes    yes
_ratios
divider        ff_1p14V_125C_bcs     N = 16 to 20 exact, 13.1 fF input, 154 ps delay      yes    yes
_ratios
divider        ss_1p14V_125C_bcs     N = 16 to 20 exact, 12.2 fF input, 231 ps delay      yes    yes
_ratios
divider        ff_1p26V_m40C_wcs     N = 16 to 20 exact, 13.4 fF input, 124 ps delay      yes    yes
_ratios
divider_fmax   ss_1p14V_m40C_wcs     1.6 GHz                                              yes    yes
prescaler      ss_1p14V_m40C_wcs     8 at 1.02 GHz, 8 at 2 GHz, 6.2 fF input, 15.0 uW     yes    yes
_divide
prescaler      ff_1p14V_125C_bcs     8 at 1.02 GHz, 8 at 2 GHz, 7.0 fF input, 17.0 uW     yes    yes
_divide
prescaler      ss_1p14V_125C_bcs     8 at 1.02 GHz, 8 at 2 GHz, 6.2 fF input, 15.4 uW     yes    yes
_divide
prescaler      ff_1p26V_m40C_wcs     8 at 1.02 GHz, 8 at 2 GHz, 7.1 fF input, 20.3 uW     yes    yes
_divide
pfd_reset      ss_1p14V_m40C_wcs     reset 588 ps, no dead zone, gain 1.010 at 5 ps       yes    no
pfd_reset      ff_1p14V_125C_bcs     reset 406 ps, no dead zone, gain 0.932 at 5 ps       yes    yes
pfd_reset      ss_1p14V_125C_bcs     reset 608 ps, no dead zone, gain 0.990 at 5 ps       yes    no
pfd_reset      ff_1p26V_m40C_wcs     reset 320 ps, no dead zone, gain 0.994 at 5 ps       yes    yes
pfd_windows    ss_1p14V_m40C_wcs     narrow 1.3 ns, wide 6.1 ns (0.2 ns steps)            yes    no
window         ss_1p14V_m40C_wcs     0.699 and 0.300 of vdd, hysteresis 13 and 14 mV      yes    yes
window         ff_1p14V_125C_bcs     0.698 and 0.299 of vdd, hysteresis 14 and 15 mV      yes    yes
window         ss_1p14V_125C_bcs     0.698 and 0.300 of vdd, hysteresis 13 and 14 mV      yes    yes
window         ff_1p26V_m40C_wcs     0.699 and 0.299 of vdd, hysteresis 18 and 18 mV      yes    yes
buffer         ss_1p14V_m40C_wcs     swing 1.19 V, rise 136 ps, fall 126 ps               yes    yes
buffer         ff_1p14V_125C_bcs     swing 1.18 V, rise 88 ps, fall 89 ps                 yes    yes
buffer         ss_1p14V_125C_bcs     swing 1.18 V, rise 131 ps, fall 123 ps               yes    yes
buffer         ff_1p26V_m40C_wcs     swing 1.30 V, rise 78 ps, fall 75 ps                 yes    yes
filter         ss_1p14V_m40C_wcs     zero 284 kHz, R1 13.1 kOhm, C1 42.9 pF, C2 0.356 pF  yes    yes
filter         ff_1p14V_125C_bcs     zero 411 kHz, R1 11.0 kOhm, C1 35.2 pF, C2 0.292 pF  yes    yes
filter         ss_1p14V_125C_bcs     zero 411 kHz, R1 11.0 kOhm, C1 35.2 pF, C2 0.292 pF  yes    yes
filter         ff_1p26V_m40C_wcs     zero 284 kHz, R1 13.1 kOhm, C1 42.9 pF, C2 0.356 pF  yes    yes
combiner       ss_1p14V_m40C_wcs     swing 1.22 V, duty 47.9 and 48.2 %                   yes    yes
combiner       ff_1p14V_125C_bcs     swing 1.17 V, duty 47.7 and 47.8 %                   yes    yes
combiner       ss_1p14V_125C_bcs     swing 1.19 V, duty 48.2 and 48.4 %                   yes    yes
combiner       ff_1p26V_m40C_wcs     swing 1.31 V, duty 47.7 and 47.8 %                   yes    yes
=============  ====================  ===================================================  =====  =====

The window, buffer and combiner rows give the lower and upper threshold, and the duty at 0.8 and
1.0 GHz. The filter contains only rppd and cap_cmim, so its figures follow the passive corner
alone and equal those of the corner with the same passives.

At 2 GHz in the slow and cold crossing the deck reads 8.05 from the third to the seventh output
edge of its 34 ns run. A copy of the deck run to 120 ns gave exactly 8 from the seventh to the
eleventh and from the eleventh to the 27th edge, so the prescaler divides correctly and the
early edges still carry its start from 0 V. The deck reads its 2 GHz ratio too soon after the
start at this crossing.

Two cases miss their design figure:

- The PFD's zero-error reset pulse is 588 ps (slow and cold) and 608 ps (slow transistors with
  fast passives). The pfd_reset deck at slow_1p14V_125C itself reads 608 ps, so these crossings are no worse than the slow corner, but every one of them is longer than the 531 ps that the pump and the note on the PFD reset width were sized for. Both pump currents are on for that
  long each cycle, so the pump's charge figures need a run with the longer pulse.
- The PFD's windows are 1.3 and 6.1 ns wide in the slow and cold crossing, against about 1 and
  5 ns. A wide window of 6 ns lets the lock detector hold its flag over a larger phase error
  before it declares a loss.

Oscillator, bias, pump and start-up
-----------------------------------

Range
~~~~~

The range bench (``benches/range.py``) reads band 63 at the window's low end (0.3 vdd) and band 0
at its high end (0.7 vdd) on the loaded oscillator, and its rows run at -40 and 125 C and at 1.14
and 1.26 V at each corner. Those runs cover the slow and cold crossing and the fast and hot crossing
at low supply. The figures below are output frequencies from ``signoff sim`` of the range bench on
commit 5a5ce10 (schematic with estimated wire loads), 0.5 to 1.0 CPU minutes a run.

==================  =====  =======  =================  =================
Corner              T (C)  vdd (V)  band 63 low (GHz)  band 0 high (GHz)
==================  =====  =======  =================  =================
typ_1p20V_25C       -40    1.14     0.479              1.344
typ_1p20V_25C       -40    1.26     0.517              1.439
typ_1p20V_25C       125    1.14     0.523              1.412
typ_1p20V_25C       125    1.26     0.543              1.445
slow_1p14V_125C     -40    1.14     0.355              1.122
slow_1p14V_125C     -40    1.26     0.387              1.214
slow_1p14V_125C     125    1.14     0.395              1.201
slow_1p14V_125C     125    1.26     0.414              1.236
fast_1p26V_m40C     -40    1.14     0.661              1.654
fast_1p26V_m40C     -40    1.26     0.703              1.744
fast_1p26V_m40C     125    1.14     0.701              1.683
fast_1p26V_m40C     125    1.26     0.723              1.717
==================  =====  =======  =================  =================

Band 63 stays at or under 0.723 GHz and band 0 at or over 1.122 GHz, so the range holds with at
least 5 % margin at each end (0.76 and 1.05 GHz).

The passive crossings were run on the same bench from a scratch configuration that holds only these
two corners and the range bench, on commit e2cf3bc (schematic, input-cell loads as in the tune
bench, 0.5 to 0.7 CPU minutes a run). ``ss_1p14V_125C_bcs`` is slow transistors with bcs resistors,
capacitors and HBTs, and ``ff_1p26V_m40C_wcs`` is fast transistors with wcs passives, each at the
four temperature and supply combinations.

==================  =====  =======  ================  ================
Crossing            T (C)  vdd (V)  band 63 low (GHz)  band 0 high (GHz)
==================  =====  =======  ================  ================
ss_1p14V_125C_bcs   -40    1.14     0.535             1.495
ss_1p14V_125C_bcs   -40    1.26     0.580             1.595
ss_1p14V_125C_bcs   125    1.14     0.560             1.532
ss_1p14V_125C_bcs   125    1.26     0.599             1.623
ff_1p26V_m40C_wcs   -40    1.14     0.447             1.271
ff_1p26V_m40C_wcs   -40    1.26     0.477             1.353
ff_1p26V_m40C_wcs   125    1.14     0.493             1.317
ff_1p26V_m40C_wcs   125    1.26     0.511             1.362
==================  =====  =======  ================  ================

Both hold the range with more margin than the slow and fast corners, because the rsil bias current
and the bank's MIM capacitance follow the passives. The slow transistors with bcs passives run
faster than the typical corner.

Bias
~~~~

The bias cell's degeneration is rsil, so the ring tails' current is flat in temperature. The
bias_temperature deck (DC sweep, one tail of 36 units with its drain at 0.25 V, schematic) gives a
spread of 3.2 % at typ_1p20V_25C, 4.8 % at slow_1p14V_125C and 4.7 % at fast_1p26V_m40C over -40
to 125 C, against 8 %. At the four crossings (``make bench-bias_temperature CORNER=...`` on
commit e2cf3bc, schematic) the tail current reads as follows.

==================  ===========  ==========  ===========  ======
Crossing            -40 C (uA)   25 C (uA)   125 C (uA)   Spread
==================  ===========  ==========  ===========  ======
ss_1p14V_m40C_wcs   247.2        243.9       255.7        4.8 %
ff_1p14V_125C_bcs   416.0        399.7       404.5        4.1 %
ss_1p14V_125C_bcs   369.6        358.2       367.7        3.2 %
ff_1p26V_m40C_wcs   300.6        291.4       297.5        3.2 %
==================  ===========  ==========  ===========  ======

The spread is the largest over the smallest current in the sweep's three read points, and it stays
within 8 % at every crossing.

Pump
~~~~

The pump bench (``benches/pump.py``) was run once at the passive crossings through a scratch
configuration outside the repository. Slow transistors with bcs passives gave a charge ratio of
0.581 to 0.883, and fast transistors with wcs passives 0.574 to 0.893, as at the corners. The pump
misses its charge rows at every corner and crossing (see the failure note on pump charge sharing).
The PFD's longer reset pulse at the slow crossings (above) was not run on the pump bench.

Start-up
~~~~~~~~

The startup bench (``benches/startup.py``) shows the oscillator starting from a 1 us supply ramp
through the bias cell's own start branch, with no kick and no initial condition. Running the ring
until the bias cell's timer opens the tails' low-pass bypass, 3 to 6 us after power-up, took 35 to
40 CPU minutes a corner, so the bench makes three runs that need nothing from each other and runs
them side by side.

=======  =================================================  ==============================================
Run      Circuit and stimulus                               Shows
=======  =================================================  ==============================================
ramp     bias cell, band 32 from kit buffers on the         the ring starting on its own, its time to
         ramping supply, oscillator, vctrl at half vdd;     steady oscillation and its coupled mode
         supply and vctrl ramped from 0 V in 1 us, run to
         1.8 us with trap from 0 V (uic)
opening  bias cell with the ring tails' own six devices on  the time of the opening, and how far vbn_ring
         vbn_ring, drains at a quarter of vdd; the same     moves after the ramp run's last cycles and
         ramp, run to 0.1 us after the timer node falls     across the opening
         through half vdd
gain     oscillator and bias cell at their operating        the ring's frequency change per mV of tail
         point, with vbn_ring at the tails' gates stepped   bias, and the ring running through a step of
         up by 2 mV and back                                its bias cycle by cycle in its mode
=======  =================================================  ==============================================

In the ramp and gain runs each swing amplifier keeps its two self-biased input stages and loses its
output inverter, so the output buffers, the divider, the prescaler and their dummies behind it are
left out. The ring still drives the combiners, and each combiner drives its amplifier's first stage
through the coupling capacitor, so the ring and the combiner outputs carry the load they have in the
IP. The bench's figures are read on the rings alone. A scratch copy of the ramp run at typ_1p20V_25C
with the amplifiers whole, driving the divider's first cell, the dummy divider cells, the prescalers'
first stages and the output buffers' first inverters, run to 2.0 us with a 100 ps step limit and
without KLU, read 0.220 us, 30.006 deg, 0.748 GHz and 1.535 V of ring swing, against 0.221 us,
30.008 deg, 0.748 GHz and 1.535 V from the bench. It took 9.9 CPU minutes.

The ring sees the bias cell through vbn_ring alone. The varactor bias taps carry no DC current, and
vbn and vbp do not reach the oscillator. A change of vbn_ring sets the ring's new period within a few
cycles (gain run), while vbn_ring moves over microseconds in the opening run. The ring's frequency
moves after the ramp run and across the opening are therefore the opening run's moves of vbn_ring
times the gain run's gain. The split rests on three checks:

- The opening run's vbn_ring matches the ramp run's at 1.8 us (bias_match_mv), so the tails' gate
  load is the one the ring presents.
- The last 20 cycles of the ramp run stand for the final oscillation. The largest move of vbn_ring
  from the first of them to 0.1 us after the opening, times the gain, is their remaining drift
  (bias_drift_pct). It is taken off the 1 % period tolerance before the settling is judged, and a
  drift of 1 % or more fails the bench.
- The gain run counts every ring cycle across its step and back. A cycle whose period lies outside
  both plateaus by more than 1 % counts in step_odd_cycles, so a lost or doubled cycle shows there.

The bench does not show the ring during the opening itself, which none of its runs simulates with
the ring in the circuit. A scratch copy of the ramp run at fast_1p26V_m40C was run on to 3.15 us,
0.1 us past the opening (about 8 CPU minutes on one core). Its timer crossed half vdd at 3.035 us, as
in the opening run, and its 493 cycles from 1.7 us on kept their period within 2.93103 to 2.93200 ns
and their lag within 29.999 to 30.001 deg, with no cycle lost across the opening. The period read
over 0.1 us after the opening against 0.1 us a microsecond before it gave a step of -0.029 %, against
the bench's -0.027 %, and against the ramp run's last 0.1 us a drift of -0.031 %, against the
bench's -0.030 %. The opening run's tails sit at a fixed drain voltage, not on the ring's moving tail
node. The gain run starts from the operating point, where the bypass is open and vbn_ring sits under
its closed-bypass value by the tails' gate leakage through the filter resistor (about 0.5 to 1 mV),
so its gain is read about 1 mV from the start-up bias. The mode is read over the ramp run's steady
cycles and across the gain run's step, not across the opening.

The rising zero crossings of ring000 minus ring180 (ring a) and ring030 minus ring210 (ring b)
mark the cycles, and each cycle's period and peak-to-peak swing are read. A crossing counts only
after the signal has been below -50 mV and reaches +50 mV, so a ring that has not started counts
no cycle. The final period and swing are the medians of the ramp run's last 20 cycles, and the ring
is steady from the first cycle after which every cycle stays within the period tolerance (1 % less
the drift) and 5 % in swing. The mode is the delay of ring b's crossing after ring a's, in degrees
of the cycle, from that point to the end of the run, and the figure is the cycle farthest from
30 deg. A ring that does not start, a timer that does not fall, an opening before the ramp run's
last cycles or a run that ends too soon fails the bench.

===================  ============  ======================================================
Row                  Limit         Reason
===================  ============  ======================================================
startup_time         max 0.64 us   The limit was the sequencer's first fixed wait of 32
                                   reference cycles. The wait now ends on the monitor's
                                   first count in range, 1.42 us at the shortest, and
                                   the row keeps its limit.
startup_mode         25 to 35 deg  The other states of the coupled rings are the 210 deg
                                   mode and latched states. The band rejects them and
                                   leaves room for the unequal loads on the four phases.
===================  ============  ======================================================

The 1 % period tolerance is under one count of a 32-cycle window (12.5 MHz of output, 1.25 % at
1.0 GHz), so a count taken on a steady ring is also the final one.

The figures below come from ``signoff sim`` of the startup bench at each corner on commit 22921dd
(schematic with estimated wire loads). Later commits change only documents and the bench's docstring
and messages, and the slow corner run again on 8f38963 gave the same figures.
bypass_step is vbn_ring's change from 1 us before the timer node crosses half vdd to 0.1 us after it.

==========================================  =============  ===============  ===============
Figure                                      typ_1p20V_25C  slow_1p14V_125C  fast_1p26V_m40C
==========================================  =============  ===============  ===============
startup_us, from the end of the ramp        0.221          0.502            0.072
mode_deg, worst steady cycle                30.008         30.005           30.007
steady cycles read for the mode             144            60               248
output frequency, band 32, half vdd (GHz)   0.748          0.612            1.024
ring swing, ring a (V)                      1.535          1.348            1.619
bypass opens, from the start of the ramp    4.376 us       5.906 us         3.036 us
bias_match_mv, ramp against opening run     -0.003         -0.028           0.002
bias_drift_mv after the last cycles         -0.029         0.506            -0.049
bias_drift_pct                              -0.016         0.230            -0.030
bypass_step_mv                              -0.020         -0.009           -0.045
bypass_step_pct                             -0.011         -0.004           -0.027
tail gain (% of frequency a mV)             0.567          0.455            0.604
step_odd_cycles, gain run                   0              0                0
step_mode_deg, gain run                     30.28          29.83            30.31
CPU minutes, three runs                     2.42           1.36             3.74
==========================================  =============  ===============  ===============

The ring starts on its own and settles in its 30 deg mode at every corner, and the opening moves it by
0.03 % at most, well under one count. At slow the ring is steady 0.502 us after the ramp, because the
tail bias is still closing in through the filter's 30 pF, so the sequencer's bias wait was raised
from 25 to 32 reference cycles (0.64 us, see the failure note on the bias wait at slow). The three
corners take 7.52 CPU minutes together, and the bench's time-out is three times the fast corner's.

At the four crossings the bench ran from a scratch configuration holding only the crossings and the
startup bench, on commit 39b30dc (schematic). At ``ss_1p14V_m40C_wcs`` the bench stopped, because
the ring was still drifting by 2.78 % at the end of its ramp run, so that crossing was run again
with the ramp run 2.5 us long instead of 0.8 us past the ramp (a scratch copy of the bench, 8.3 CPU
minutes).

===================  ==========  ========  ===========  ==============  ==========
Crossing             startup_us  mode_deg  output GHz   bypass opens    step
===================  ==========  ========  ===========  ==============  ==========
ss_1p14V_m40C_wcs    0.988       30.003    0.545        5.384 us        0.085 %
ff_1p14V_125C_bcs    0.121       30.034    1.022        3.322 us        -0.025 %
ss_1p14V_125C_bcs    0.402       30.006    0.849        3.829 us        0.009 %
ff_1p26V_m40C_wcs    0.123       30.010    0.728        4.586 us        -0.020 %
===================  ==========  ========  ===========  ==============  ==========

The mode holds at every crossing and no cycle is lost at the opening. At the slow and cold crossing
the ring is steady only 0.988 us after the ramp, past the 0.64 us bias wait, because the bias cell's
weak-inversion mirror charges the filter's 30 pF more slowly in the cold. This case stands on the
pending list until the sequencer's wait ends on the monitor's first count in range.
