Logic
=====

The logic calibrates the oscillator, decides lock, follows the die's temperature with the cap bank
and watches both clocks. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with the
top ``anitri_logic``. Most of it runs on the 50 MHz reference (ref_clk). Only the edge counters of
the frequency monitor and its watchdog run on mon_clk, the output divided by 8 in the prescaler.
mon_clk is one bit of the prescaler's Johnson state, and the monitor samples the other three bits
to count the output's own cycles.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Module
     - Clock
     - Function
   * - ``sequencer``
     - ref
     - Band search, walk, gain measurement, preset and pump code, then band steps while tracking
   * - ``frequency_monitor``
     - ref and mon
     - Counts mon_clk over 32, 64 or 128 reference cycles, or the output's cycles over 64, flags a
       count off 8N by 2 or more, times the reference
   * - ``lock_detector``
     - ref
     - Declares and loses lock from the PFD's phase windows and the monitor's count
   * - ``drift_tracker``
     - ref
     - Steps the band by one when vctrl leaves the comparator window and moves the pump code with the
       band's capacitance, flags the bank's end stops
   * - ``registers``
     - ref
     - APB3 slave and the count watchdog
   * - ``sync2``, ``reset_sync``
     - any
     - Two-flop synchroniser, reset asserted asynchronously and released synchronously
   * - ``anitri_logic``
     - both
     - Top, input synchronisers and the monitor's sharing between the sequencer and monitor mode

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Meaning
   * - ref_clk, mon_clk
     - in
     - Reference (50 MHz) and output divided by 8
   * - mon_state[3:1]
     - in
     - The prescaler's other three state bits, asynchronous to both clocks
   * - rst_n
     - in
     - Active-low reset, synchronised separately in each clock domain
   * - psel, penable, pwrite, paddr[4:0], pwdata[15:0]
     - in
     - APB3 request
   * - prdata[15:0], pready, pslverr
     - out
     - APB3 response. pready is always 1
   * - hi, lo
     - in
     - Window comparators on vctrl (hi above the window's high end, lo below its low end)
   * - narrow, wide
     - in
     - PFD's sampled phase windows, 1 when the edges are inside the window this cycle
   * - band[5:0]
     - out
     - Cap bank code, 0 is the fastest band
   * - gain[4:0]
     - out
     - Pump code. Pump current is (code + 6) unit currents
   * - p[3:0]
     - out
     - Divider modulus control, N = 16 + p
   * - preset, preset_tap[1:0]
     - out
     - Preset of vctrl and the PFD, with the tap (0 window low, 1 centre, 2 window high)
   * - bias_hold
     - out
     - Closes the ring tails' bias filter. 1 from reset until the loop is released, and again from any restart
   * - locked
     - out
     - Lock state, cleared at once by a stopped reference
   * - fmon_alarm
     - out
     - A count missing for two windows, or the reference stopped

hi, lo, narrow and wide are asynchronous and pass through two flip-flops before use. The reset of
every domain is asserted asynchronously and released synchronously, so a domain whose clock is not
running stays in reset.

Sequencer
---------

rst_n must be asserted at power-up. bias_hold is then 1 and shorts the filter between the bias cell's
ring diode and the tails' gates, so the tails sit on their final bias within 1 us of a 10 ns supply
ramp at every corner and crossing, and by the end of a 100 us ramp at the five corners and crossings
where that ramp was run (crossings page, Tail bias after power-up), and they stay there through every
calibration. Enable may therefore follow power-up at once. bias_hold falls
one reference cycle after preset is released, when the filter takes over with its own noise corner.
The tails' gate leakage then lowers vbn_ring by 0.15 to 1.4 mV, which moves the ring by 0.06 to 0.47 %
and is taken up in vctrl like a drift of temperature. These figures come from the settle bench at
the three corners and the twelve supply and temperature crossings (bias cell schematic, oscillator
core extracted, ``signoff sim`` on commit 1463f7c). The model bench's fits of the same runs put the
filter's time constant after the release at 21.6, 23.2 and 17.1 us at typical, slow and fast (clean-clone
CI run of afc19eb) and 34.0 us at slow transistors, -40 C and 1.14 V (``signoff sim`` on 7846c71).

Setting enable starts the sequencer. The bias and the ring start at power-up, so the sequencer
does not wait a fixed time but for the ring to run. It starts a 64-cycle count at once and waits for
a count in range, which is 56 to 304 (0.35 to 1.9 GHz). The bank gives 0.37 to 1.84 GHz over the
corners with vctrl anywhere from 0.1 to 0.9 of vdd, so a count outside the range comes from a ring
that is stopped, has started inside the window or is not yet in its mode. Another window then
follows. The wait is at least one window and its hand-over (1.42 us), which is longer than the
slowest start measured on the start-up bench (0.502 us at slow and 0.988 us at the slow, cold,
low-supply crossing with the worst-case passives). A ring that starts late spoils one window at most,
so a second count out of range sets cal_fail, and so does the count watchdog when no count arrives
within two windows. After a count in range the sequencer asserts preset at the centre tap and
searches the band code from bit 5 down. Each trial sets the next bit and counts
the monitor over 32 reference cycles for band[5:2] and 64 cycles for band[1:0]. A count at or above
the target (4N or 8N) means the trial band is too fast, so the bit stays set, and a lower count
clears it.

A binary decision that a count misreads by one cannot be undone by the later bits, because one
count of a 32-cycle window at N = 16 is 1.6 % while a band is about 1.3 to 2.7 %. The search is
therefore followed by a walk at the centre tap with 64-cycle counts. The walk counts the searched
band, then steps one band at a time towards the target (a count above 8N raises the code). It keeps
the band with the smallest count error and stops when the error grows, when the error changes sign,
when it reaches zero, or after three steps. When the error grows, the band returns to the best one.
The trials for band[1] and band[0] are 64-cycle counts, so their two counts are kept and the walk
uses them again instead of counting those bands a second time.

Next, preset moves to the low tap and the high tap in turn, and the monitor counts the output's
cycles over 64 reference cycles at each (c_low and c_high, window_select 3). One count is 0.78 MHz
of output at any N. The pump code follows from them::

   units = round(GAIN_CONSTANT * N / (c_high - c_low))
   gain  = units - 6 + shift + trim, saturated to 0..31

shift is the drift tracker's move of the code with the band (see Drift tracker) and is 0 until the
first band step after release.

GAIN_CONSTANT is a parameter of the sequencer (default 86.0) held in 1/256 steps. It is four times
the constant of the 128-cycle prescaled counts that the taps used before, so the code is the same
for the same gain. The division is a
six-step restoring division that runs while the preset holds the centre tap. Each tap window times
its own gate, and the preset moves to the next tap (high after low, centre after high) two cycles
after the gate closes, so the tap settles while the count crosses back. The centre tap is then held
for HOLD_CYCLES after the high tap's count arrives, which is about 92 cycles (1.84 us) from the tap
change. That is three time constants of C1 with R1 and the 2 kOhm preset switch at the slow corner,
so C1 ends within 5 % of its first offset from the centre tap, and the model's lock cases still settle
before the lock flag at every corner (see Verification). preset is then released. trim is signed and adds to the
code at once, also after calibration.

cal_fail is set, and preset is held at the centre tap, in any of these cases:

* the walk ends at band 0 or band 63 with the target beyond it by 2 counts or more of a 64-cycle
  window. An error of one count at an end stop is within the count's resolution, so the tap counts
  then decide.
* the target count 64N does not lie strictly between c_low and c_high.
* units - 6 lies outside 0 to 31.
* no count arrives within two windows (the count watchdog below), also in the wait for the ring.
* the wait for the ring reads a second count out of range.

Clearing enable returns the sequencer to idle and releases preset. Any write of the divide ratio
restarts the sequencer from the search with preset asserted, as does a write of the restart bit.
After release the sequencer applies the drift tracker's steps to the band.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Parameter
     - Default
     - Use
   * - GAIN_CONSTANT
     - 86.0
     - 2 pi fc 0.4 / (kappa 0.78125e6), with fc = 2.2 MHz and kappa = 6/73 (0.0822)
   * - RUNNING_LOW, RUNNING_HIGH
     - 56, 304
     - Range of a 64-cycle count that ends the wait for the ring (0.35 to 1.9 GHz)
   * - BAND_SETTLE
     - 1
     - Cycles after a band change before the start. The gate then reaches the counter at least 40 ns
       after the change, where the ring of the transistor bank settles in about 20 ns and the model's
       oscillator at once
   * - TAP_SETTLE
     - 1
     - Cycles after the move to the low tap before the start. vctrl follows the tap within a few ns
       (R3 C3 is 1.7 ns), while the slower pull of C1 is common to both tap counts
   * - GATE_MARGIN
     - 2
     - Cycles after a tap window closes before the tap moves. The cycle count is sampled on the
       closing edge itself, and the gated count that runs beside it takes its last edge two mon_clk
       cycles (at most 21 ns) after the gate falls
   * - HOLD_CYCLES
     - 88
     - Centre tap held after the high tap's count, before release (1.76 us)
   * - WALK_STEPS
     - 3
     - Most band steps in the walk

Every count costs its window plus about seven reference cycles of hand-over:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Step
     - Cycles
     - Need
   * - Band change to gate
     - 2
     - BAND_SETTLE, then one edge for the monitor to take the start, which is combinational
   * - Gate into the mon domain
     - 1 or less
     - Two mon_clk flip-flops. Both edges of the gate are delayed alike, so the window keeps its length
   * - End of count and toggle
     - 1 or less
     - One mon_clk cycle after the synchronised gate falls
   * - Toggle into the ref domain
     - 2
     - Two ref_clk flip-flops
   * - Count captured, count_valid
     - 1
     - The count is copied only after the toggle has crossed, so it is never caught while it moves
   * - Sequencer decision
     - 1
     - Band, tap or state from the count

.. list-table:: Sequencer states (status register field)
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Activity
   * - 0
     - idle
     - enable clear, preset released
   * - 1
     - bias
     - waiting for a count in range from the ring
   * - 2
     - search
     - coarse to fine band search
   * - 3
     - walk
     - one band at a time
   * - 4
     - low tap
     - cycle count over 64 reference cycles at the window's low tap
   * - 5
     - high tap
     - cycle count over 64 reference cycles at the window's high tap
   * - 6
     - hold
     - gain division, centre tap held for C1
   * - 7
     - track
     - preset released, lock detector and drift tracker running
   * - 8
     - fail
     - cal_fail set, preset held at the centre tap

Frequency monitor
-----------------

The window is timed in the ref domain. A start pulse, accepted when the monitor is idle, raises a
gate for 32, 64 or 128 reference cycles (window_select 0, 1, 2). The gate crosses to the mon_clk
domain through two flip-flops, and mon_clk edges are counted while it is high, so the count is
correct to within one edge. The expected count for a locked output is 4N, 8N or 16N. When the gate falls the
mon domain toggles a flag, which crosses back through two flip-flops. The ref domain then copies the
count, which stays still until the next gate, and pulses count_valid for one cycle. busy is high
from the start to the count, and abort returns the ref side to idle.

With window_select 3 the window is 64 reference cycles and the count is the output's cycles in it,
exact to one cycle. The prescaler is a Johnson counter, so its state (mon_clk and mon_state[3:1])
gives the output cycles since mon_clk last rose, and mon_clk's own edges are counted by a counter on
its rising edge. A second register takes that counter's value on every falling edge. The ref domain
samples the state and both registers on every edge, passes the state through a second flip-flop,
and keeps the register that has been still for at least two output cycles: the rising-edge counter
from two to five steps after mon_clk rose, the falling-edge copy for the other four. A Johnson code
changes one bit a step, so a sample taken while a bit moves resolves to the old or the new step, and
the register chosen cannot be moving, so its first flip-flop never decides a value that is kept. The
count is 8 times the edge count plus the step, taken at the window's two ends and subtracted modulo
8192. It is handed over with the gated count, whose toggle arrives at least one cycle after it, and
count_flag stays low.

In monitor mode (64-cycle windows) count_flag is set with the count when it differs from 8N by 2
or more. The top runs monitor mode, back to back, whenever the sequencer is not calibrating. A
monitor mode window still in flight when calibration starts (the bias state, or a restart) is
aborted, so the first trial does not wait up to 64 cycles for it. The aborted window's toggle
arrives while the next gate is open and is ignored.

The reference watchdog runs on mon_clk. The ref domain toggles a heartbeat every two cycles, and
ref_lost is set after 63 mon_clk cycles without a heartbeat edge (about 0.3 us in the fastest
band and 0.9 us in the slowest). ref_lost clears only after 16 heartbeat edges, so the ref domain has time to
see it when the reference returns. The module compiles alone in Icarus with ``sync2`` and
``reset_sync`` and makes its own reset in both domains.

Lock detector
-------------

The detector runs only while the sequencer is tracking, so it is held clear during preset. Lock is
declared after 96 consecutive reference cycles inside the narrow window and lost after 8
consecutive cycles outside the wide window. Lock is not declared earlier, because the loop is still in
the tail of R1 C1 after the preset is released. The phase comes inside the narrow window well before
the output frequency stays within 100 ppm, so the quiet count alone must cover the tail. With 32
cycles the model at the fast corner read the output up to 112 ppm off over the 100 cycles after the
flag. With 64 the flag would have come before the 100 ppm point in at least 12 of the model's 32
lock runs at slow (see Verification). A flagged monitor count clears locked at once, because
a loop that slips by a fixed fraction of a period can fall inside the wide window often enough to
hide the slip. The first count after lock is not used, because its window may have begun before the
loop settled. After a loss on a count, lock is not declared again until a count without the flag
has arrived. A stopped reference (ref_lost) also clears lock. Every loss sets the sticky loss bit,
and a restart or a change of N, which clear lock through preset, do not.

The top output locked is the detector's state with ref_lost from the mon domain masked in, because
a stopped reference freezes the ref domain.

Drift tracker
-------------

While the sequencer is tracking and the loop is locked, the tracker steps the band by one after hi
or lo has held for 8 consecutive reference cycles, then holds off for 100 cycles (2 us). hi means
vctrl is above the window and the oscillator is too slow, so the band code falls. lo raises it. A
step asked for beyond band 0 sets end_fast and one beyond band 63 sets end_slow, and no step is
made. A step in the other direction clears the flag, and so does preset.

The oscillator's gain at a held frequency is inversely proportional to the ring's total capacitance,
and the band steps while tracking move that capacitance as the die heats and cools. The tracker
therefore moves the pump current in proportion to the capacitance, so the loop gain stays at its
calibrated value. The period of the ring is linear in the band code (the bank fit of the model bench,
described in the model document), so the total capacitance of band b is proportional to
BASE_CAPACITANCE + b, where BASE_CAPACITANCE is band 0's capacitance in bank steps. While preset is
asserted the tracker holds the calibrated pump units (code + 6) and the increment::

   increment = (code + 6) / (BASE_CAPACITANCE + band)

with 16 fractional bits, taken from a table of 2^16 / (BASE_CAPACITANCE + b) that is fixed at
elaboration. Every step of the band after release adds or subtracts the increment in a fractional
accumulator, and the shift added to the pump code is the rounded accumulator less the calibrated
units (clipped at +63, past which the code saturates anyway). The pump current after any number of
steps is therefore (code + 6) (BASE_CAPACITANCE + b) / (BASE_CAPACITANCE + b_calibrated), within
half a code.

BASE_CAPACITANCE is a parameter of ``anitri_logic``. It is the offset over the slope of the line
that the model bench's bank fit gives for the period against the band code at the centre tap, and
the model bench writes it into its parameter set as base_capacitance. The default of 40.08 is the
fit at typ_1p20V_25C (model bench, clean-clone run of 9d70e0e, and 40.0765 again at commit 3e22f8b). The fits at slow_1p14V_125C and
fast_1p26V_m40C gave 34.00 and 48.42, so with the default the move at a step is off by at most 21 %
of the step's capacitance change (at band 0 at fast), which is under 0.6 % of the loop gain a step.

Registers
---------

The APB3 slave answers at once (pready 1). Registers sit at word addresses. An access to any other
address, and a write of N outside 16 to 20, return pslverr and change nothing. Reads of unmapped
addresses return 0.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 16 52

   * - Address
     - Register
     - Access
     - Bits
     - Meaning
   * - 0x00
     - CONTROL
     - RW
     - [0] enable, [1] restart
     - enable starts calibration, clearing it returns to idle. Writing 1 to restart together with
       enable restarts the sequencer. restart reads 0
   * - 0x04
     - DIVIDE
     - RW
     - [4:0] N
     - Divide ratio, 16 to 20, reset 20. Every accepted write restarts the sequencer. p = N - 16
   * - 0x08
     - STATUS
     - R, W1C
     - see below
     - [0] locked, [1] loss (sticky, W1C), [2] cal_fail, [3] ref_lost (sticky, W1C), [4] end_fast,
       [5] end_slow, [6] fmon_alarm from the count watchdog, [7] preset, [11:8] sequencer state
   * - 0x0C
     - BAND
     - R
     - [5:0]
     - Band code
   * - 0x10
     - GAIN
     - R, RW
     - [4:0] R, [13:8] RW
     - Pump code in use, and the signed trim (two's complement, -32 to 31, reset 0)
   * - 0x14
     - COUNT
     - R
     - [11:0], [15]
     - Last monitor count and its flag

The count watchdog runs in the ref domain. It times every window from its start and, when no count
has arrived within two windows of the size in flight (a cycle count's window is 64 cycles), pulses abort to the monitor and count_late to
the sequencer and raises fmon_alarm. The alarm clears with the next count. fmon_alarm at the top is
this alarm or ref_lost.

Verification
------------

``make logic-tests`` runs the reset test and the directed testbenches in Icarus Verilog 13
(``iverilog -g2012``). Each runner fails when a file does not compile, a simulation ends in error,
or its result line is missing. The reset test applies reset with both clocks running, checks every
output bit of ``anitri_logic`` for X or Z during reset, for ten cycles after release and across
reads of every register address, and prints ``reset_unknowns``.

The logic testbench drives ``anitri_logic`` with an ideal digital oscillator. Band b runs at
1.9 GHz times 0.981 to the power b, scaled by a speed factor, the taps sit at the centre and 3 %
either side, the loop holds the target up to 1 % outside the window, and hi, lo, narrow and wide
follow from the target's place in the window. The loop settles at once after release, so the lock
times below leave out the architecture's 1.5 us of settling.

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Testbench
     - Cases
     - Result
   * - reset_test
     - every output during and after reset
     - reset_unknowns = 0
   * - drift_tracker_test
     - step direction for hi and lo, 7 against 8 cycles, a broken run, the 100-cycle hold-off to the
       cycle, end stops and their flags, disable, the pump code's shift after 3 and 10 steps up, 10
       down, down to band 0 and from band 0 to 63 at code 31
     - 26 pass, 0 fail
   * - lock_detector_test
     - held clear, 95 against 96 cycles, 7 against 8 cycles outside, flagged counts, relock only
       after a good count, ref_lost, preset without a loss
     - 17 pass, 0 fail
   * - frequency_monitor_test
     - counts at N = 16 to 20 in all three windows, cycle counts within one cycle at seven rates
       from 0.394 to 1.741 GHz with the window moved across the output's phase, flag at plus and
       minus 2 %, none at 0.4 % or in a 128-cycle window, reference stopped and restarted, mon_clk
       stopped and abort
     - 242 pass, 0 fail
   * - logic_test
     - calibration and lock at N = 16 to 20 with three counter phases, the target swept across a
       band step in eight places at N = 16 and 20, cal_fail above the fastest and below the slowest
       band (speed 0.5 and 1.6, which keep band 32 inside the wait's range), mon_clk stopped in calibration and while locked, reference stopped while locked, a
       write of N while locked, a slip hidden from the phase windows, drift in both directions,
       trim, pslverr, disable, bias_hold high after reset, low in lock and high again after a write
       of N
     - 261 pass, 0 fail (``make logic-tests`` on commit c15746f)

Every calibration in the logic testbench ended within one band of the band nearest the target and
with the target inside the chosen band's window. The worst lock was 15.28 us after the enable
write (``make logic-tests`` on commit cb26132).

The model testbench (``model/tests/loop_tb.sv``) closes the loop around ``anitri_logic`` with the
real-number models. It is compiled with the set's base_capacitance as BASE_CAPACITANCE, and it traces
the time spent in each sequencer state from the enable write. Every lock and band_edge run checks
that the flag rises after the output stays within 100 ppm, with the output frequency taken over every
reference cycle from the release, and that the phase stays inside the narrow window over the 100
cycles after the flag. The cases that the logic bench adds are these:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Case
     - Checks
   * - walk
     - the target halfway between two bands, so the walk crosses it. The count error changes sign,
       the walk makes no decision after the change, and it ends on one of the two bands
   * - bias_late
     - mon_clk held still for 0.988 us after enable, the slowest start on the start-up bench. The
       wait reads one count out of range and then one in range, ends later than the ring's start and
       locks without cal_fail
   * - bias_no_count
     - mon_clk held still throughout. cal_fail is set, the sequencer is in its fail state with preset
       at the centre tap, the wait ends within 3 us and locked never rises
   * - code_step
     - locked at 25 C, then heated or cooled at 2 C/us to the end of the range that moves the
       oscillator most. Two band steps or more, and after each step the pump code within half a code
       of (code + 6) (BASE_CAPACITANCE + b) / (BASE_CAPACITANCE + b_calibrated) - 6
   * - drift
     - the same check of the pump code after every band step of the temperature ramp
   * - power_up
     - on the set fitted at slow transistors, -40 C, 1.14 V, with its bias table: power-up at time
       0, enable 1 us later, at N = 16 and 20. Lock within 20 us of enable and no cal_fail
       (powerup_lock_us, the slower of the two)

The model bench (``signoff sim signoff/anitri.toml model --corner CORNER``, commit 3e22f8b) runs the
lock and band_edge cases at N = 16 and 20 with counter phases 0 to 7 on its fitted set, and the
temperature ramp. Lock time runs from the enable write to the flag.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 14 14 14 14

   * - Set
     - lock_us
     - Fastest lock (us)
     - Least time from 100 ppm to the flag (us)
     - model_case_failures
     - base_capacitance
     - Drift slips, losses, recovery (us), band steps
   * - typ_1p20V_25C
     - 18.979
     - 16.699
     - 0.52
     - 0
     - 40.08
     - 0, 0, 0.079, 2
   * - slow_1p14V_125C
     - 18.979
     - 16.559
     - 0.28
     - 0
     - 34.00
     - 0, 0, 0.101, 3
   * - fast_1p26V_m40C
     - 19.619
     - 18.459
     - 0.88
     - 0
     - 48.42
     - 0, 0, 0.059, 1

The slowest lock is 19.619 us at fast (band_edge, N = 20, counter phase 5), 0.62 us over the 19 us
at which the architecture shortens the gain counts. It spends the time in the sequencer's states as
follows:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - State
     - Model, fast (us)
     - Budget (us)
   * - bias, one 64-cycle count in range
     - 1.40
     - 1.5
   * - search, four 32-cycle and two 64-cycle counts
     - 5.92
     - 5.7
   * - walk, the searched band and one step, both counted afresh
     - 2.80
     - 2.8
   * - low and high tap, two 128-cycle counts
     - 5.38
     - 5.5
   * - hold at the centre tap
     - 1.78
     - 1.75
   * - track, release to the flag
     - 2.32
     - 2.0

Every ramp checked the pump code after each band step and found it within half a code of the
capacitance ratio. The fitted oscillators move by about 9 % or less over the range, so the ramps
made one to three band steps and the code moved by one at most (12 to 13 at typical, 8 to 9 at slow,
17 throughout at fast).

The quiet count of 96 was set against the 100 ppm point. With the fitted set at slow the output
stayed within 100 ppm 0.32 to 2.52 us after release, and the flag came 1.98 to 2.98 us after it, at
least 0.28 us later. A quiet count of 64 would have put the flag at least 0.64 us earlier, before the 100 ppm
point in at least 12 of the 32 runs there.

Before the centre hold was shortened from 135 cycles, holds of 135, 88, 84 and 60 cycles were run
on the lock and band_edge cases (N = 16 and 20, counter phases 0 to 7, 32 runs a set) with the fitted
sets of the clean-clone run of 9d70e0e at the three corners and the logic of this document
otherwise. Every run kept the flag after the 100 ppm point.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - HOLD_CYCLES
     - typ_1p20V_25C, worst lock (us), least margin (us)
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - 135
     - 19.939, 0.50
     - 19.819, 0.26
     - 21.379, 0.88
   * - 88
     - 18.979, 0.52
     - 18.979, 0.28
     - 19.619, 0.88
   * - 84
     - 18.859, 0.62
     - 18.819, 0.26
     - 19.579, 0.88
   * - 60
     - 18.439, 0.52
     - 18.539, 0.44
     - 19.259, 0.88

88 cycles is three time constants of C1 at slow, as the architecture's lock-time budget books it.
Shorter holds also kept the flag after the 100 ppm point in the model, which has not been run on
the transistor loop, so the hold stays at the three time constants of the budget.

With the taps at only 2 % either side of the centre, the 4 % span that the architecture (section
Loop dynamics) asks of the varactor, units lies near 34 at every N. A one-count error in the tap
counts at N = 16 then gives 38, and the run ends in cal_fail on the code range. The logic testbench
keeps this case and it occurred at 1 of 8 target positions. The gain code has room at a 4 % span
only if the varactor gives more.

Synthesis with Yosys (``make logic-synth``, generic cells) gives 3036 cells, of which 381 are
flip-flops, against 2069 before the drift tracker gained its reciprocal table, multiplier and
accumulator. ``verilator --lint-only -Wall`` reports only unused bits of pwdata.

The logic bench (``signoff sim signoff/anitri.toml logic``, commit 3e22f8b) gave failures = 0 in 36
cases and reset_unknowns = 0 in 3.3 CPU minutes. With the placeholder sets its lock runs took 16.52
to 18.04 us and its band_edge runs at most 18.66 us, the late ring locked after a wait of 2.82 us
(two counts), the stopped ring set cal_fail after 2.64 us, the code_step ramp made 3 band steps with
the code from 9 to 8, and the temperature ramp made 12 band steps with the code between 6 and 8,
every one within half a code of the capacitance ratio. No timing and no gate-level simulation was made.

A planted fault, ``tests/faults/drift_direction.patch``, swaps the drift tracker's step
directions. The logic bench on a patched copy of commit 745a1bd gave failures = 10 in four cases:
the temperature ramp (719 slips, one loss of lock, 278 us out of 0.5 %), the two end stop cases, and
code_step, which lost lock when the band moved the wrong way. Every other case passed.
