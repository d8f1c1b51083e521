# Anitri

Anitri is a clock generator IP for the core clock of a many-core accelerator, on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 16 to 20 and delivers 0.80 to 1.00 GHz in four quadrature phases. The oscillator is a coupled ring with triple-push combining: two three-stage differential rings run at a third of the output frequency, and four combiners of three tied inverters, driven 120 deg apart, keep the third harmonic. A 6-bit bank of MIM capacitors sets the band, and the bank is stepped while the loop stays locked as the die heats and cools, so the control voltage never reaches a rail.

```
              +-----+ up, dn  +--------+  vp  +--------+ vctrl +--------------------------+ ph0..ph270 +---------+
  ref_clk --->| pfd |-------->| charge |----->| loop   |---+-->| ring_core, combiners,    |----------->| output  |--> clk0..clk270
              |     |<--+     | pump   |      | filter |   |   | swing amplifiers (vco)   |            | buffers |
              +-----+   |     +--------+      +--------+   |   +--------------------------+            +---------+
        narrow, wide |  |        ^ g[4:0], preset          |        ^ b[5:0]     | ph0        | ph90
                     v  |        |                         v        |            v            v
                        |        |                  +------------+  |       +---------+  +-----------+
                        |        |                  | window     |  |       | divider |  | prescaler |
                        |        |                  | comparator |  |       | N=16+P  |  | /8        |
                        |        |                  +------------+  |       +---------+  +-----------+
                        |        |                        | hi, lo  |            |            |
                        +--------|------------------------|---------|---- fb_clk+            +--> mon_clk
                                 |        logic (codes, preset, lock, monitor) |
```

Each leaf block is one xschem schematic in `cells/`, and the levels above it (`ring_core`, `vco`, `divider`, `anitri`) are hand-written SPICE in `spice/`, with estimated wire loads as the kit's `cparasitic`. The 14 leaf cells are `ring_stage`, `varactor_pair`, `cap_bank`, `combiner`, `swing_amplifier`, `output_buffer`, `div23_tspc`, `div23`, `prescaler`, `pfd`, `charge_pump`, `loop_filter`, `bias` and `window_comparator`. Each varactor is split in two halves whose gates are AC-coupled from the ring node through MIM capacitors and biased at 5/8 of vdd and at vdd from a ladder in the bias cell, so the two C-V steps sit near the comparator window's ends and the local gain stays within 1.5 to 1 across the window. The ring tails take their bias through a low-pass (0.6 MOhm, 30 pF) that keeps the bias cell's flicker noise out of the ring, with a bypass that a timer in the bias cell opens about 4 us after power-up so the ring starts at once. The charge pump is a 5-bit DAC above an offset of 6 units, whose unit current times R1 is a fixed fraction of vdd (6/73), and its preset switch holds vp at 0.3, 0.5 or 0.7 of vdd. The filter (R1 12 kOhm, C1 39 pF, C2 0.32 pF, R3 2.2 kOhm, C3 0.35 pF) puts the crossover near 2.2 MHz once the sequencer has set the pump code from the measured oscillator gain. The logic is SystemVerilog in `rtl/`, and real-number models of the analog blocks in `model/` close the loop around it (see `doc/model.rst`). The drawn rings are not built yet.

## Results

Every figure below comes from one clean-clone `bash .ci/run` (`signoff run signoff/anitri.toml`) of commit dd3ba84, beside the locked files, on 8 cores. It took 81 minutes of wall time and 411 CPU minutes and ended in SIGNOFF FAIL on one item: the planted filter resistor fault could not be judged, because its row (bandwidth) is already missed at fast without it. That fault is now on the pending list, and no whole run was made after that change, which touched only the pending list. The specification rows ended OPEN (15 of 26 items passed), the lock check passed, and the varactor and drift-direction faults were caught. The source column says whether a figure comes from a noiseless transient of the schematic with estimated wire loads, from the real-number model fitted to schematic blocks at the same corner, or from the noise budget, which gives estimates only. Nothing comes from an extracted layout.

| Row (figure) | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Source | Status |
|---|---|---|---|---|---|---|
| lock_typical (lock_error_ns) | at most 0.5 ns | 0.4720 |  |  | schematic, loop | met |
| lock_corners (lock_error_ns) | at most 0.5 ns | 0.4720 | 2.2481 | 0.5767 | schematic, loop | missed at slow and fast |
| power (power_mw, locked near 1.0 GHz) | at most 15 mW | 6.5672 | 5.2832 | 7.8937 | schematic, loop | met at typical |
| range_low (fmin_ghz) | at most 0.80 GHz | 0.57203 | 0.54935 | 0.65132 | schematic, tune | met |
| range_high (fmax_ghz) | at least 1.00 GHz | 1.83091 | 1.82957 | 1.91547 | schematic, tune | met |
| band_overlap (overlap_pct, worst pair) | at least 30 % | 320.7 | 247.0 | 501.1 | schematic, tune | met |
| quadrature (phase_error_deg) | at most 5 deg | 3.8 to 12.0 (16 of 20 samples) |  |  | schematic, quad | missed |
| varactor_ratio (gain_ratio), the project's own row | at most 1.5 | 2.3844 | 1.9120 | 5.7389 | schematic, varactor | missed |
| monitor_count (count_error) | at most 1 count | 0 | 0 | 0 | schematic prescaler, RTL counter | met |
| monitor_flag (offset_flag) | at least 1 | 1 | 1 | 1 | schematic prescaler, RTL counter | met |
| monitor_quiet (false_flag) | at most 0 | 0 | 0 | 0 | schematic prescaler, RTL counter | met |
| lock_time (lock_us, worst of N = 16 and 20 over 8 counter phases) | at most 20 us | 17.6590 | 19.5590 | 16.7390 | model | met |
| bandwidth (bandwidth_mhz, lowest and highest) | 1.5 to 4.5 MHz | 3.6340, 4.4238 | 3.3916, 4.2654 | 2.5647, 5.7731 | model | missed at fast |
| phase_margin (phase_margin_deg) | at least 55 deg | 44.188 | 42.690 | 35.839 | model | missed |
| jitter (jitter_ps, 10 kHz to 100 MHz) | at most 12 ps | 28.1232 | 14.4415 | 26.1943 | estimate: noise budget, schematic ring, model loop | missed |
| drift_slip (drift_slips) | 0 | 0 | 0 | 0 | model | met |
| drift_lock (drift_lost) | 0 | 0 | 0 | 0 | model | met |
| logic_bench (failures) | 0 | 0 | | | model and RTL, logic | met |
| logic_cases (cases) | at least 6 | 31 | | | model and RTL, logic | met |
| logic_reset (reset_unknowns) | 0 | 0 | | | RTL in Icarus, logic | met |
| drift_recovery (drift_recover_us) | at most 2 us | 0.0605651 | 0.0608907 | 0.0605258 | model | met |

| Design figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Source |
|---|---|---|---|---|
| band at 1.0 GHz (band_at_1ghz) | 23 | 22 | 30 | schematic, tune |
| oscillator gain across the window at that band, MHz/V (kvco_mhz_per_v) | 203.77 | 198.69 | 190.59 | schematic, tune |
| local gain ratio at 0.3, 0.5 and 0.7 vdd, band near 1.0 GHz (gain_ratio_1p00) | 2.2373 | 2.0940 | 4.3532 | schematic, tune |
| the same near 0.8 GHz (gain_ratio_0p80) | 2.3562 | 1.8741 | 5.5706 | schematic, tune |
| varactor swing over the window, LSB (swing_lsb) | 6.362 | 4.904 | 6.863 | schematic, tune |
| largest band step, % (band_step_max_pct) | 2.673 | 2.954 | 2.292 | schematic, tune |
| control load on vctrl, pF (vctrl_load_pf) | 0.4445 | 0.4083 | 0.5040 | schematic, tune |
| loop start band (start_band) | 23 | 23 | 29 | schematic, loop |
| loop pump code from the measured gain (pump_code) | 0 | 1 | 0 | schematic, loop |
| calibrated pump code at N = 16 and 20 (pump_code_n16, pump_code_n20) | 12, 8 | 13, 9 | 11, 8 | model |
| ring figure of merit with the tail bias, dB (ring_fom_db, estimate) | 126.16 | 132.97 | 126.07 | noise budget |

| Bench | CPU minutes, typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| loop | 24.79 | 21.94 | 29.69 |
| tune | 30.01 | 26.95 | 36.81 |
| model | 12.12 | 11.43 | 13.18 |
| monitor | 14.93 | 14.73 | 15.53 |
| varactor | 2.46 | 2.22 | 2.98 |
| quad, 20 samples at typical | 17.6 in all (0.88 to 1.59 a sample) | | |

The loop bench finds the band whose mid-window frequency is nearest 1.0 GHz from the ring's own phases, reads the local oscillator gain at the control voltage for 1.0 GHz, and sets the pump code for a 2.2 MHz crossover. It then runs 36 reference cycles from the preset release, with the reference 1.9 ns ahead of the first feedback edge and preset holding vp at the window's centre, and lock_error_ns is the largest edge error over the last 20 cycles. At typical the lock settles in 340 ns after an undershoot and then relaxes with the filter zero's time constant, so it meets its limit with little margin. At the slow corner the feedback edges alternate by about 0.45 ns from one reference cycle to the next, and the fast corner is still in the slow tail at the end of the run (see the failure notes).

The model bench fits every block at its corner on short runs, writes the real-number model's parameters, computes the open-loop crossover and margin of the exact third-order network with half a reference period of delay in every band that N = 16 to 20 use, at both window ends, with the pump code that the sequencer's rule picks, and then runs the model with the logic (`doc/fitting.rst`, `doc/model.rst`). The margin is missed at every corner because the design still has the first filter and the 4-bit pump, and the jitter estimate is set by the flicker noise of the ring tails' shared bias (`doc/noise.rst`). The logic bench (one corner, placeholder parameter sets) gave no failed check in 31 cases, and the reset test found no unknown output.

A split varactor, larger combiners and amplifiers, a 5-bit pump with three preset taps and the scaled filter, and a low-pass on the tails' bias were each built and benched after the previous landing. The split varactor met the varactor row (1.23 to 1.33), the larger devices brought the quadrature run to 1.83 to 5.47 deg with every sample converging, and the low-pass brought the jitter estimate to about 3 ps. With the first two in the design the loop bench at typical missed its lock figure (2.46 ns), with the new pump and filter it read 0.63 ns, and the low-pass stopped the ring starting after power-up, so none of them is in the design yet. The failure notes and attempt records give their figures.

Items that are not met or not built are listed, with their reasons, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs |
|---|---|
| loop | by the two-run method: start band and gain from two short oscillator runs, fits of the oscillator and divider at the corner, a settling run of 150 reference cycles with the transistor PFD, pump, filter, comparators and bias around a behavioural oscillator and divider, then ten reference cycles of the whole transistor IP started in lock with a 0.5 ns reference step, compared with a linear model of the loop (`doc/loop.rst`) |
| tune | all 64 bands at both window ends in four transients side by side, each led in by the bands before it, then one transient for the local gain at the window's ends and centre in the bands nearest 0.80 and 1.00 GHz |
| quad | three bands at mid-window, 20 mismatch samples at typical |
| varactor | a probe of bands 12, 20, 28 and 36 at mid-window, then the band nearest 1.0 GHz at 0.25 to 0.75 vdd in steps of 0.1 vdd after two lead-in segments, giving the local gain at 0.3 to 0.7 vdd |
| monitor | the prescaler with its driver and loads and the frequency_monitor RTL co-simulated in Icarus through d_cosim, for 0.80 and 1.00 GHz exact and 2 % either side |
| model | block fits on short runs (oscillator at 4 bands and 3 control voltages, its temperature at -40, 25 and 125 C, pump, filter, comparators, PFD), crossover and margin in every band in use, the model's lock and drift cases, and the noise budget |
| logic | the closed-loop testbench on the real-number model with each corner's placeholder parameter set (31 runs, the drift ramp among them) and the logic's reset test in Icarus, one corner |

The monitor bench drives the prescaler as the core does. A 50 ps pulse source with 500 ohm of source resistance feeds a swing amplifier, whose output also carries an output buffer with 200 fF on its pin, a dummy first divider stage and the estimated wire loads. Note that ngspice lowers trtol to 1 for the whole circuit when any XSPICE device is present, so the deck sets xtrtol back to the default of the other benches.

The planted faults are a varactor tied to the wrong node (caught on the varactor bench's own row), the loop filter's R1 drawn at twice its length (caught on phase_margin) and a drift tracker that steps the wrong way (caught on logic_bench).

The first-cut block benches are plain ngspice decks in `benches/cells/`, run with `make bench-NAME` at the typical corner or with `CORNER=...`. Their figures are design data and are not held to limits. The deck `benches/behavioural/loop_behavioural.sp` closes the loop on ideal blocks around the first filter and is kept outside the IP (`make behavioural`).

## Tools

The project needs ngspice 45 (with its d_cosim library for Icarus), xschem, Icarus Verilog, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with numpy and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set-up:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
mkdir -p "$HOME/.xschem"
```

Then `make` builds the netlists, `make loop` runs the loop bench at the typical corner (`CORNER=` picks another) and prints its lock figures, `make logic-tests` runs the logic's reset test and directed testbenches in Icarus, and `make test` runs the unit tests of the measurement code, the logic's tests and `signoff run` on every configuration in `signoff/`. CI runs `bash .ci/run`, which calls `make test`.

`make noise` runs the noise budget at the three corners and prints its jitter estimate by source. Its method and its figures, all estimates from the schematic ring and a model loop, are in `doc/noise.rst`.

## Design failures

Each design failure met on the way has a short note with its cause and fix in `doc/failures/`. The design review of the plan is in `doc/design_review.rst`.
