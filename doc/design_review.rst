Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below comes with the case that fails, and the fix was taken
into the plan. A second reading of the plan and the specification added R-10 and R-11, which were
worked by hand and not simulated. Findings whose test is not built yet stand in the sign-off pending list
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
     - Filter impedance bench (loop_filter_impedance) gives R1, C1 and C2 from .ac. The bandwidth and
       phase_margin rows of the model bench are pending.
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
     - Logic bench cases, pending.
   * - R-8
     - A stopped reference freezes the lock detector and the monitor, so locked stays high while
       vctrl rails.
     - medium
     - Watchdogs in both clock domains clear locked and raise fmon_alarm.
     - Logic bench cases, pending.
   * - R-9
     - The ring's jitter line assumed a thermally limited ring (FoM 165 dB).
     - medium
     - Ring budgeted at 7 ps with a FoM of 158 dB, total 7.4 ps, checked against the first noise bench.
     - Model bench jitter row, pending.
   * - R-10
     - At N = 16 a 16-cycle count resolves 3.1 % while a band is 1.3 %, so a count that reads low by
       one clears a bit that the later bits cannot restore. A good part then fails calibration or is
       released in a band that cannot lock inside the window, depending on counter phase.
     - high
     - After the binary search the sequencer walks the band one step at a time with 64-cycle counts
       until the count error is smallest, then verifies (about 6 us more).
     - Logic bench case with the counter phase swept, pending.
   * - R-11
     - A change of N while locked leaves the feedback slipping 5 ns a cycle, so one sample in five
       falls inside the wide window and locked never falls while the output is 10 to 20 % off.
     - high
     - Any write of N restarts the sequencer, the lock detector is held clear while preset is
       asserted, and a monitor count off by 2 or more clears locked.
     - Logic bench case changing N while locked, pending.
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
       centres the step on the window.
     - varactor_tuning bench and the tune bench's oscillator gain. The project's own row on the gain
       ratio across the window (at most 1.5 to 1) waits for the varactor bench.
   * - R-14
     - The first-cut pump code came from band[5:2], but the mid-window gain at the 1.0 GHz band is
       52 MHz/V at slow and 208 MHz/V at fast, so a table cannot hold the loop gain within the 3 to 1
       of the bandwidth row.
     - high
     - The sequencer measures the gain from counts at the window's two ends and sets the pump code.
       The pump's preset switch holds vp at one of three ladder taps (0.3, 0.5 and 0.7 of vdd),
       chosen by preset_tap[1:0].
     - charge_pump_preset prints the held level of each tap and the lag of a low-to-high tap change.
       The model bench's calibrated code and the logic bench cases are pending.
   * - R-15
     - The crossover was set at 1.6 MHz for a closed-loop figure, but the bandwidth row is the
       open-loop unity-gain frequency, so the lowest loop gain gave 1.17 MHz against a 1.5 MHz floor.
     - high
     - Crossover near 2.2 MHz with R1 12 kOhm, C1 39 pF, C2 0.32 pF, R3 2.2 kOhm and C3 0.8 pF with
       the oscillator's control load.
     - loop_filter_impedance gives R1, C1, C2, R3, C3, the zero and both poles. The model bench's
       bandwidth and phase_margin rows are pending.
   * - R-16
     - A DAC of 10 to 25 units covers 2.5 to 1, while the gain over N spans 3.75 to 1, so the fast
       corner's loop gain sits at 1.65 of nominal at code 0.
     - high
     - A 5-bit DAC over an offset of 6 units (6 to 37 units).
     - charge_pump_currents at codes 0, 10 and 31 at every corner, and the loop bench's pump code.
       The model bench's saturation check is pending.
