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
  long each cycle. The pump's pulse pairs with a 608 ps reset pulse are in the pump section
  below.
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

Compliance at 1.14 V
^^^^^^^^^^^^^^^^^^^^

The window's ends at 1.14 V are 0.342 and 0.798 V, the tightest of the supply range. The pump was
run there at each process, at -40 and 125 C, on the schematic, at the landed unit current (vdd/9
over R1). The pump bench ran through ``signoff sim signoff/anitri.toml pump`` with ``--at vdd=1.14``
and each temperature on commit 283b58a, one run a condition, 0.61 to 0.90 CPU minutes each.
``tools/pump_compliance.py`` ran through its own configuration outside CI (``signoff sim
tools/pump_compliance.toml compliance`` and ``compliance_reset608``, same corners and ``--at``
settings) on commit 5928e2d, 1.0 to 2.2 CPU minutes a run.

The tool sweeps vp from 0.1 V under vss to 0.1 V over vdd in 2 mV steps with the up side or the down
side on, at 6 and 37 units. The down current is set by the a2 loop, which matches the sinks to a
replica at vp. Its output (vgn) sits on a 36 by 36 um cap_cmim and does not move within a pulse, so
a second sweep holds vgn at the value it settled to at the level. The up sources' gate comes from
the a1 loop on a reference of its own, which does not see vp. The 3 % point is the vp past the
window's end on each side's own rail side where the current is 3 % under its value at that end, the
up side from 0.798 V towards vdd and the down side from 0.342 V towards vss with vgn held. The tool
also runs the pump bench's pulse pairs and reads the peak excursion of vp in each pair's window (the
kick, measured on the pump, not the ideal pump's kick of the attempt record). "Kept" is the current
at the far end of the 0.05 ns pulse's kick over the current at the level, from the same sweeps. With
the bench's own 0.4 ns reset pulse the tool reproduces every ratio of the pump bench exactly, and
its second bench runs the pairs with the PFD's longest zero-error reset pulse (608 ps) instead. The
worst pair is the smallest charge ratio over the three levels and three widths on that side.

==================  =======  =====  =======  =====  ====  ========  =======  =====  ======  ======
Condition           Process  T (C)  vdd (V)  Units  Side  3 % (V)   0.05 ns  Kept   Worst   Worst
                                                                    kick            pair,   pair,
                                                                    (mV)            0.4 ns  608 ps
==================  =======  =====  =======  =====  ====  ========  =======  =====  ======  ======
tt_1p14V_m40C       tt       -40    1.14     6      up    0.926     13.7     0.998  0.641   0.671
tt_1p14V_m40C       tt       -40    1.14     6      down  0.276     22.4     0.990  0.650   0.666
tt_1p14V_m40C       tt       -40    1.14     37     up    0.922     38.4     0.993  0.556   0.542
tt_1p14V_m40C       tt       -40    1.14     37     down  0.271     71.1     0.970  0.602   0.580
tt_1p14V_125C       tt       125    1.14     6      up    0.928     10.8     0.999  0.601   0.633
tt_1p14V_125C       tt       125    1.14     6      down  0.262     21.8     0.992  0.605   0.629
tt_1p14V_125C       tt       125    1.14     37     up    0.915     37.5     0.994  0.524   0.518
tt_1p14V_125C       tt       125    1.14     37     down  0.260     69.5     0.975  0.584   0.576
ss_1p14V_m40C_wcs   ss       -40    1.14     6      up    0.927     10.2     0.998  0.648   0.678
ss_1p14V_m40C_wcs   ss       -40    1.14     6      down  0.277     22.2     0.990  0.689   0.708
ss_1p14V_m40C_wcs   ss       -40    1.14     37     up    0.924     32.2     0.994  0.591   0.576
ss_1p14V_m40C_wcs   ss       -40    1.14     37     down  0.271     69.0     0.971  0.659   0.639
slow_1p14V_125C     ss       125    1.14     6      up    0.930     9.3      0.999  0.628   0.656
slow_1p14V_125C     ss       125    1.14     6      down  0.262     21.3     0.993  0.646   0.662
slow_1p14V_125C     ss       125    1.14     37     up    0.916     32.7     0.995  0.571   0.562
slow_1p14V_125C     ss       125    1.14     37     down  0.261     68.1     0.976  0.641   0.633
ff_1p14V_m40C_bcs   ff       -40    1.14     6      up    0.926     17.7     0.997  0.639   0.671
ff_1p14V_m40C_bcs   ff       -40    1.14     6      down  0.274     22.8     0.990  0.634   0.644
ff_1p14V_m40C_bcs   ff       -40    1.14     37     up    0.921     44.6     0.991  0.519   0.505
ff_1p14V_m40C_bcs   ff       -40    1.14     37     down  0.271     74.2     0.969  0.543   0.519
ff_1p14V_125C_bcs   ff       125    1.14     6      up    0.926     11.0     0.999  0.579   0.615
ff_1p14V_125C_bcs   ff       125    1.14     6      down  0.262     23.1     0.992  0.590   0.610
ff_1p14V_125C_bcs   ff       125    1.14     37     up    0.915     42.2     0.993  0.490   0.484
ff_1p14V_125C_bcs   ff       125    1.14     37     down  0.260     72.4     0.974  0.524   0.513
==================  =======  =====  =======  =====  ====  ========  =======  =====  ======  ======

The ``tt`` rows are the typical corner at 1.14 V, ``ss_1p14V_m40C_wcs`` is the slow corner at -40 C,
and ``ff_1p14V_m40C_bcs`` and ``ff_1p14V_125C_bcs`` (the fast, hot, low-supply crossing) are the
fast corner at 1.14 V. The smallest charge ratio of a condition is its 37-unit up row, always the 1
ns pair at 0.7 vdd, and reads as on the pump bench (charge_ratio_min 0.4903 to 0.5912). With the 608
ps reset pulse charge_ratio_min falls by 0.006 to 0.015 (0.4842 to 0.5758) and charge_ratio_max
reads 0.8341 to 0.8838 against 0.8279 to 0.9085. The longer reset pulse moves the 6-unit ratios by
-0.025 to +0.052 and the 37-unit ones by -0.040 to +0.002, the 0.05 ns kicks by at most 1.3 mV and
the others by at most 4.4 mV.

DC current
^^^^^^^^^^

With the a2 loop closed, the DC down current does not droop at 0.342 V. At 37 units it reads 1.4 to
2.6 % above its value at the window's centre (0.0 to 0.4 % at 6 units), because the loop raises vgn
as the sinks lose drain voltage, and it falls 3 % under the centre's value only at 0.009 to 0.045 V.
The up current at 0.798 V is 1.7 to 2.7 % under its centre value, and its 3 % point from the centre
lies at 0.816 to 0.869 V. The DC down current at 37 units and 0.798 V is 3.0 % (ff_1p14V_125C_bcs,
0.9695) and 3.3 % (ff_1p14V_m40C_bcs, 0.9666) under its centre value and 2.1 to 2.8 % under it at
the other conditions. That is a change of the pump's gain over the window, which the model's charge
fit takes at each level, not a loss of compliance.

Pulses
^^^^^^

At the window's ends every 0.05 ns pulse keeps its current within 3 % except the down pulse at 37
units at 0.342 V, and so does every pulse at 6 units except the 1 ns down pulse. The 0.05 ns down
pulse at 37 units moves vp down by 68 to 74 mV, against 71 to 82 mV from 0.342 V to the 3 % point,
so its current at the kick's bottom falls by 2.4 to 3.1 %. The fall is 3.0 % at tt_1p14V_m40C and
3.1 % at ff_1p14V_m40C_bcs, and at most 2.6 % at 125 C. At 0.798 V the 0.05 ns up pulse at 37 units
moves vp by 32 to 45 mV against 117 to 126 mV of room, and keeps 0.991 to 0.995. The 1 ns down pulse
at 6 units keeps 0.955 to 0.968 (84 to 104 mV kicks). At 37 units the 0.2 ns down pulse keeps 0.906
to 0.938 and the 0.2 ns up pulse 0.977 to 0.984, and the 1 ns pulses take vp to vss (down) or to
1.05 to 1.09 V (up), far outside compliance.

The sinks' own drain (ndn) sits at 0.238 to 0.251 V at the 3 % point at 37 units (0.02 V under vp)
and at 0.258 to 0.273 V at 6 units. The held down current does not fall at a knee. At
ff_1p14V_m40C_bcs with vgn held at its 0.3 vdd value it rises by 7 % from 0.3 to 0.5 V of vp, where
ndn stops following vp, so the 3 % point moves up with the level at which vgn settled. At the same
condition the 3 % point lies 71.4, 74.4, 77.6, 81.2 and 89.9 mV under a level of 0.30, 0.32, 0.34,
0.36 and 0.40 vdd, while the 0.05 ns kick grows from 74.2 mV at 0.3 vdd to 85.8 mV at 0.5 vdd. A
higher low end therefore gains about 0.11 mV of room a millivolt. The 0.05 ns down pulse at 37 units
stays within 3 % at every condition above with the low end at 0.34 vdd (about 1 mV to spare at
ff_1p14V_m40C_bcs, by interpolation of the kick) and with 3.5 mV to spare at 0.36 vdd.

Two sink variants were run with the same tool at ff_1p14V_m40C_bcs (and the first also at
tt_1p14V_m40C and slow_1p14V_125C), each in a copy of commit 5928e2d outside the repository with the
sinks and the a2 loop's replica sink changed alike, so the unit current stays. Sinks twice as wide
at the same 2 um length moved the 3 % point at 0.3 vdd up by 11 to 13 mV and kept 0.966 to 0.974
(worse than the landed pump), while charge_ratio_max fell from 0.861 to 0.779 and the worst 6-unit
down pair from 0.634 to 0.586 (ff_1p14V_m40C_bcs). Sinks twice as wide and twice as long put the 3 %
point at 0.257 V and kept 0.976 with a 68 mV kick, with charge_ratio_min 0.523 and charge_ratio_max
0.793 against 0.519 and 0.861 and the worst 6-unit pairs at 0.585 against 0.634 (down) and 0.639
(up), at four times the sinks' area. Wider sinks at their present length do not restore compliance
at 0.342 V. Of the two means, the figures support raising the window's low end to 0.34 to 0.36 vdd
(0.388 to 0.410 V at 1.14 V), and a longer sink is the one change to the pump that held the pulse
within 3 % in these runs.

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

The mode holds at every crossing and no cycle is lost at the opening. These runs came before the
logic's bias_hold, and at the slow and cold crossing the ring was steady only 0.988 us after the
ramp, because the timer's bypass barely conducts there and the tails' bias crept in through the
filter. With the filter held at the logic's reset value, the bench at that crossing (``signoff sim``
at slow_1p14V_125C with temp -40 and vdd 1.14, extracted core, commit 1463f7c) read startup_us
0.576 and mode_deg 29.83 in its own 0.8 us ramp run, with bias_drift 0.39 mV (0.26 %).

Tail bias after power-up
~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench (``benches/settle.py``) runs the bias cell with the tails' own six devices from a
10 ns supply ramp, with bias_hold through a kit buffer as the logic drives it, and reads vbn_ring
from the start of the band search (enable 1 us after the ramp, plus the sequencer's shortest wait of
1.42 us) to the loop's release at 13 us, times the ring's tail gain from the start-up bench's gain
run. settle_pct is the largest move over that span, offset the held value against the operating
point in lock, and release the step 0.3 us after the release. Each of the twelve crossings of -40
and 125 C with 1.14 and 1.26 V at each process, with that corner's passives, was run once with
``signoff sim`` with the schematic bias cell and the extracted core for the gain run (commit 1463f7c,
0.22 to 0.40 CPU minutes each).

=======  =======  ======  ===========  ===========  ===========  ============  ============
Process  vdd (V)  T (C)   settle (%)   offset (mV)  offset (%)   release (%)   gain (%/mV)
=======  =======  ======  ===========  ===========  ===========  ============  ============
tt       1.14     -40     0.0004       0.352        0.223        -0.059        0.635
tt       1.26     -40     0.0004       0.374        0.235        -0.066        0.630
tt       1.14     125     0.0002       0.481        0.153        -0.031        0.319
tt       1.26     125     0.0003       0.509        0.187        -0.041        0.368
ss       1.14     -40     0.0005       0.152        0.102        -0.052        0.669
ss       1.26     -40     0.0003       0.162        0.109        -0.063        0.674
ss       1.14     125     0.0002       0.171        0.059        -0.030        0.346
ss       1.26     125     0.0003       0.182        0.074        -0.037        0.404
ff       1.14     -40     0.0004       0.766        0.439        -0.066        0.572
ff       1.26     -40     0.0004       0.812        0.465        -0.075        0.572
ff       1.14     125     0.0002       1.341        0.374        -0.039        0.279
ff       1.26     125     0.0003       1.410        0.456        -0.052        0.323
=======  =======  ======  ===========  ===========  ===========  ============  ============

Before bias_hold shorted the filter, the same bench at ss, -40 C, 1.14 V read a move of 3.80 % with
vbn_ring 21.4 mV under its operating point (14.3 % of frequency). A scratch copy of the deck with a
100 us supply ramp and the schematic bias cell put vbn_ring within 0.1 mV of its held value at the end of the ramp, and on it at
enable 1 us later, at typ_1p20V_25C, ss_1p14V_m40C_wcs, ss_1p14V_125C_wcs, ff_1p26V_m40C_bcs and
ff_1p14V_125C_bcs, so enable may follow power-up at once after a ramp of up to 100 us there.
