# Anitri

Anitri is a clock generator IP for the core clock of a many-core accelerator, on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 16 to 20 and delivers 0.80 to 1.00 GHz in four quadrature phases. The oscillator is a coupled ring with triple-push combining: two three-stage differential rings run at a third of the output frequency, and four combiners of three tied inverters, driven 120 deg apart, keep the third harmonic. A 6-bit bank of MIM capacitors sets the band, and the bank is stepped while the loop stays locked as the die heats and cools, so the control voltage never reaches a rail.

```
              +-----+ up, dn  +--------+  vp  +--------+ vctrl +--------------------------+ ph0..ph270 +---------+
  ref_clk --->| pfd |-------->| charge |----->| loop   |---+-->| ring_core, combiners,    |----------->| output  |--> clk0..clk270
              |     |<--+     | pump   |      | filter |   |   | swing amplifiers (vco)   |            | buffers |
              +-----+   |     +--------+      +--------+   |   +--------------------------+            +---------+
        narrow, wide |  |        ^ g[3:0], preset          |        ^ b[5:0]     | ph0        | ph90
                     v  |        |                         v        |            v            v
                        |        |                  +------------+  |       +---------+  +-----------+
                        |        |                  | window     |  |       | divider |  | prescaler |
                        |        |                  | comparator |  |       | N=16+P  |  | /8        |
                        |        |                  +------------+  |       +---------+  +-----------+
                        |        |                        | hi, lo  |            |            |
                        +--------|------------------------|---------|---- fb_clk+            +--> mon_clk
                                 |        logic (codes, preset, lock, monitor) |
```

Each leaf block is one xschem schematic in `cells/`, and the levels above it (`ring_core`, `vco`, `divider`, `anitri`) are hand-written SPICE in `spice/`, with estimated wire loads as the kit's `cparasitic`. The 14 leaf cells are `ring_stage`, `varactor_pair`, `cap_bank`, `combiner`, `swing_amplifier`, `output_buffer`, `div23_tspc`, `div23`, `prescaler`, `pfd`, `charge_pump`, `loop_filter`, `bias` and `window_comparator`. Each ring node carries two varactors whose gates are AC-coupled through MIM capacitors and biased from the bias cell at 5/8 of vdd and at vdd, which puts their C-V steps near the two ends of the comparator window, so their sum gives a nearly flat gain across it. The logic is SystemVerilog in `rtl/`, and real-number models of the analog blocks in `model/` close the loop around it (see `doc/model.rst`). The drawn rings are not built yet.

## Results

Every figure below comes from a noiseless transient of the schematic with estimated wire loads, made by `bash .ci/run` (`signoff run signoff/anitri.toml`) on a clean clone of commit a5512d4. Later commits changed only documents and the wording of the pending list. Nothing here comes from the model or from an extracted layout, and no random jitter is given.

| Row | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| lock_typical (lock_error_ns) | at most 0.5 ns | 0.472 | | | loop | met |
| lock_corners (lock_error_ns) | at most 0.5 ns | 0.472 | 2.248 | 0.577 | loop | missed at slow and fast |
| power (power_mw, locked near 1.0 GHz) | at most 15 mW | 6.57 | 5.28 | 7.89 | loop | met at typical |
| range_low (fmin_ghz) | at most 0.80 GHz | 0.572 | 0.549 | 0.651 | tune | met |
| range_high (fmax_ghz) | at least 1.00 GHz | 1.831 | 1.830 | 1.915 | tune | met |
| band_overlap (overlap_pct, worst pair) | at least 30 % | 320.7 | 247.0 | 501.1 | tune | met |
| quadrature (phase_error_deg, mismatch) | at most 5 deg | 3.8 to 12.0 (16 of 20 samples) | | | quad | missed |

Design data from the same runs:

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Bench |
|---|---|---|---|---|
| band at 1.0 GHz (band_at_1ghz) | 23 | 22 | 30 | tune |
| oscillator gain across the window at that band (kvco_mhz_per_v) | 204 | 199 | 191 | tune |
| varactor swing over the window (swing_lsb) | 6.36 | 4.90 | 6.86 | tune |
| largest band step (band_step_max_pct) | 2.67 | 2.95 | 2.29 | tune |
| control load on vctrl (vctrl_load_pf) | 0.445 | 0.408 | 0.504 | tune |
| start band, vctrl and local gain for 1.0 GHz | 23, 0.562 V, 216 MHz/V | 23, 0.613 V, 169 MHz/V | 29, 0.609 V, 164 MHz/V | loop |
| pump code from the measured gain (pump_code) | 0 | 1 | 0 | loop |
| settling to within 0.5 ns (lock_settle_ns) | 340 | not reached | 420 | loop |

The loop bench finds the band whose mid-window frequency is nearest 1.0 GHz from the ring's own phases, reads the local oscillator gain at the control voltage for 1.0 GHz, and sets the pump code that would put the crossover at 2.2 MHz. The local gain read this way is 216, 169 and 164 MHz/V at typical, slow and fast, so the code sits at its floor (10 units) or one above it. The loop then runs 36 reference cycles from the preset release, with the reference 1.9 ns ahead of the first feedback edge and preset holding vp at the window's centre. lock_error_ns is the largest edge error over the last 20 cycles.

The lock at typical settles in 340 ns after an undershoot to 0.65 ns and then relaxes with the filter zero's time constant of about 0.6 us, so it meets its limit with little margin (0.472 ns against 0.5 ns). The fast corner undershoots to 0.75 ns and is still inside that slow tail at the end of the run. The tail comes from the start: preset holds vctrl at the window's centre while lock lies 20 to 50 mV away, so C1 must also be charged through the integral path. The pump code sits at its floor of 10 units, which at this gain puts the crossover near 2.7 MHz, ten times the zero. At the slow corner the feedback edges alternate by about 0.45 ns from one reference cycle to the next, which points at the divider (see the failure notes). The quadrature samples that converged spread from 3.8 to 12.0 deg, worse than the first varactor's 0.51 to 8.14 deg, because the centred varactor works at its steepest slope, where its mismatch moves the node capacitance most. Four of the 20 samples found no operating point.

The varactor was split across two gate bias taps after that run, so the tune, quad and loop figures above belong to the single varactor and have not been rerun. The varactor bench (schematic, signoff sim) reads a gain ratio of 1.23 at typical, 1.24 at slow and 1.25 at fast, with local gains of 125 to 174 MHz/V. A short run of a few bands at the window's two ends, outside the committed benches, gave these figures for the split varactor:

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| band 0 at the window's high end, GHz | | 1.921 | 2.069 |
| band 63 at the window's low end, GHz | | 0.582 | 0.686 |
| near 1.0 GHz: bands, step, swing of the slower band | 26 to 27, 1.47 %, 5.1 LSB | 25 to 26, 2.15 %, 2.9 LSB | 33 to 34, 1.74 %, 4.6 LSB |
| overlap of that pair | 411 % | 190 % | 357 % |
| near 0.8 GHz: bands, step, swing of the slower band | 43 to 44, 2.15 %, 2.7 LSB | 40 to 41, 2.10 %, 2.4 LSB | 54 to 55, 1.19 %, 5.1 LSB |
| overlap of that pair | 168 % | 142 % | 406 % |
| gain ratio at 0.3 to 0.7 vdd in the slower band near 0.8 GHz | | 1.40 | 1.26 |

At slow the band near 0.8 GHz reads 111 MHz/V at the window's low end against 79 to 88 elsewhere, so the ratio there has less margin than at 1.0 GHz. The tune bench's new local-gain figures will show it in every corner.

### Charge pump, filter and loop

The pump's unit current is half of vdd across 73/3 segments of the R1 segment (24 in series and three in parallel), and R1 is four of them, so unit current times R1 is exactly 6/73 of vdd (0.0822). The 5-bit code sits above an offset of 6 units (6 to 37 units of 8.2 uA at typical), and the calibration of the loop bench and the model use this ratio. The preset switch holds vp at 0.3, 0.5 or 0.7 of vdd on a twenty-segment ladder, selected by preset_tap[1:0] (0 low, 1 centre, 2 and 3 high). Block figures (schematic, `make bench-NAME`, with the figures at codes 0, 10 and 31):

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Bench |
|---|---|---|---|---|
| compliance, low and high end (vp_low_v, vp_high_v) | 0.15, 1.04 V | 0.19, 0.92 V | 0.13, 1.11 V | charge_pump_currents |
| window inside the compliance, low and high end | 210, 200 mV | 152, 122 mV | 248, 228 mV | charge_pump_currents |
| worst up and down mismatch at 0.3, 0.6 and 0.9 V | 2.0 % | 2.6 % | 2.1 % | charge_pump_currents |
| charge error of a 1 ns pulse at code 10 | -2.4 % | -3.2 % | -1.5 % | charge_pump_currents |
| unit current times R1 over vdd at -40, 25 and 125 C | 0.0820, 0.0823, 0.0826 | 0.0815, 0.0819, 0.0825 | 0.0823, 0.0824, 0.0827 | charge_pump_icp_r1 |
| Icp times R1 at code 10, -40, 25 and 125 C | 1.574, 1.579, 1.587 V | 1.486, 1.495, 1.505 V | 1.659, 1.662, 1.667 V | charge_pump_icp_r1 |
| held level of the three taps over vdd | 0.300, 0.500, 0.700 | 0.300, 0.500, 0.700 | 0.300, 0.500, 0.700 | charge_pump_preset |
| vctrl short of a low-to-high tap change after 200 ns | 25.9 % | 28.1 % | 23.1 % | charge_pump_preset |

The filter's own .ac bench gives R1 11.99 kOhm, C1 39.03 pF, C2 0.324 pF, R3 2.20 kOhm and C3 0.351 pF at typical, a zero at 340 kHz and the second pole at 41.3 MHz. With the oscillator's control load of 0.41 to 0.50 pF in C3 the third pole falls near 90 MHz. At fast the preset bench's settling time at the centre tap gave no value, so that bench fails there.

Loop bench runs with `signoff sim`, one a corner, on the schematic. The first two rows are on the design before the split varactor came in, the last three on the merged design:

| Run | lock_error_ns | power_mw | pump_code | start band, vctrl, local gain | vctrl at the end | CPU minutes |
|---|---|---|---|---|---|---|
| typical, groups off in preset | 0.637 | 6.60 | 7 | 23, 0.562 V, 216 MHz/V | 0.569 V | 23.9 |
| typical, groups on in preset | 0.630 | 6.60 | 7 | 23, 0.562 V, 216 MHz/V | 0.569 V | 29.0 |
| slow, groups off in preset | 4.705 | 5.27 | 11 | 23, 0.613 V, 169 MHz/V | 1.027 V | 21.9 |
| typical, merged | 2.062 | 8.58 | 15 | 28, 0.626 V, 135 MHz/V | 0.868 V | 27.1 |
| slow, merged | 1.201 | 6.83 | 20 | 26, 0.626 V, 112 MHz/V | 0.785 V | 24.6 |
| fast, merged | 1.838 | 11.20 | 12 | 35, 0.632 V, 148 MHz/V | 0.876 V | 35.5 |

lock_typical is missed in every run. Before the merge the typical loop settled within 420 ns and was then held above the limit by the tail of C1's charge (see the failure notes). On the merged design the loop at every corner ends 120 to 250 mV above the start point that the bench read from its oscillator runs, and the feedback period at the release is 20.75 ns at typical, so the oscillator in the loop deck runs about 3.5 % slower than in the start deck at the same vctrl. The start deck reads its frequencies within about 100 ns of time zero, and the loop runs for 800 ns, so a slow drift of the split varactor's gate bias is the first suspect. It was not traced. The loop then starts far from lock and is still pulling in at the end.

### Frequency monitor

The monitor rows come from the monitor bench, run with `signoff sim` at each corner on commit de0ae45 (later commits changed only comments and documents), not from a CI run. The prescaler, the swing amplifier that drives it and its loads are schematic, and the counter is the frequency_monitor RTL co-simulated in Icarus. Each count is the first 64-cycle window after reset.

| Row | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Status |
|---|---|---|---|---|---|
| monitor_count (count_error) | at most 1 count | 0 | 0 | 0 | met |
| monitor_flag (offset_flag) | at least 1 | 1 | 1 | 1 | met |
| monitor_quiet (false_flag) | at most 0 | 0 | 0 | 0 | met |

| Input | Expected (8N) | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|---|
| 0.800 GHz, N = 16 | 128 | 128 | 128 | 128 |
| 0.816 GHz, N = 16 | 130.56 | 130, flagged | 130, flagged | 131, flagged |
| 0.784 GHz, N = 16 | 125.44 | 126, flagged | 126, flagged | 125, flagged |
| 1.000 GHz, N = 20 | 160 | 160 | 160 | 160 |
| 1.020 GHz, N = 20 | 163.2 | 164, flagged | 164, flagged | 163, flagged |
| 0.980 GHz, N = 20 | 156.8 | 157, flagged | 157, flagged | 156, flagged |

The monitor flags a count that differs from 8N by 2 or more, so at N = 16 a 2 % offset that reads 130 or 126, as at typical and slow, is caught with no count of margin. Neither exact input raised the flag.

Items that are not met or not built are listed, with their reasons, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs | CPU minutes in CI |
|---|---|---|
| loop | start band and gain from two short oscillator runs, a 70 ns pre-run, then the whole transistor deck at N = 20 for 36 reference cycles after the preset release | 26.4 (typ), 23.3 (slow), 31.2 (fast) in CI; 27.1, 24.6 and 35.5 with signoff sim on the merged design |
| tune | all 64 bands at both window ends, in four transients side by side (bands 0 to 15, 16 to 31, 32 to 47, 48 to 63), each after the first led in by the two bands before it, then one transient for the local gain at the window's ends and centre in the bands nearest 0.80 and 1.00 GHz | 27.4 (typ), 25.0 (slow), 33.0 (fast), about 8 minutes of wall time each |
| quad | three bands at mid-window, 20 mismatch samples at typical | 0.95 to 1.74 a sample |
| varactor | a probe of bands 12, 20, 28 and 36 at mid-window, then the band nearest 1.0 GHz at 0.25 to 0.75 vdd in steps of 0.1 vdd, giving the local gain at 0.3 to 0.7 vdd | 2.7 (typ), 2.3 (slow), 3.4 (fast), by signoff sim on this machine |
| monitor | the prescaler with its driver and loads, and the counter co-simulated in Icarus, for six inputs (0.80 and 1.00 GHz exact and 2 % either side), one 1.52 us transient each | 14.1 (typ), 15.3 (slow), 17.1 (fast), with `signoff sim` |
| first-cut block benches | one block each, at one corner | under 3 each |
| logic | the closed-loop testbench on the real-number model with placeholder parameters (31 runs, the drift ramp among them) and the logic's reset test in Icarus, one corner | 2.5 |

The clean-clone `bash .ci/run` that made the table took 55 minutes of wall time on 8 cores and 275 CPU minutes in all, which is over the budget of about 200. The specification rows took 43 minutes and the fault run 12. A second clean-clone run on a later commit gave the same figures in 52 minutes. Both clones lay outside the project's folder, so their lock check had no locked files to compare and read N/A; `signoff lock` run in the checkout passed. A clean-clone run beside the locked files was started at the end of the session and had not finished when it closed, so its wall time is not recorded here. The tune bench's time-out was then raised from 60 to 70 minutes, twice its 33 CPU minutes at the fast corner. The planted varactor fault then had its channel tied to vss and reran the tune bench at the three corners. It now ties the high varactors' channels to vvar_low and reruns the varactor bench, where it is caught on varactor_ratio. The loop takes more than 30 CPU minutes at the fast corner, so the specification's two-run method is due there once the behavioural oscillator and dividers are fitted. It is not built yet.

The monitor bench drives the prescaler as the core does. A 50 ps pulse source with 500 ohm of source resistance feeds a swing amplifier, whose output (ph90) also carries an output buffer with 200 fF on its pin, a dummy first divider stage and the estimated wire loads. The prescaler output (mon_clk) carries its wire load and a kit buffer that stands for the logic's clock input. The reference (50 MHz from a kit buffer), reset, start, window_select (64 cycles) and divide (N) enter the frequency_monitor through adc_bridge thresholds at vdd/2 with 1 ps delays, and the counter runs in Icarus inside ngspice through d_cosim. The harness (`benches/monitor_harness.sv`) prints each reading into the ngspice log, and the bench compiles it with the RTL into its own run folder. A reading that is missing, garbled, for another N or taken while the watchdog reports a lost reference fails the bench. Note that ngspice lowers trtol to 1 for the whole circuit when any XSPICE device is present, which makes the run half as long again, so the deck sets xtrtol back to the default of the other benches.

The first-cut block benches are plain ngspice decks in `benches/cells/`, run with `make bench-NAME` at the typical corner or with `CORNER=...`. Their figures are design data and are not held to limits. The deck `benches/behavioural/loop_behavioural.sp` closes the loop on ideal blocks around the first filter and is kept outside the IP (`make behavioural`).

## Tools

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set-up:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
mkdir -p "$HOME/.xschem"
```

Then `make` builds the netlists, `make loop` runs the whole transistor loop at the typical corner (`CORNER=` picks another) and prints its lock figures, and `make test` runs the unit tests of the measurement code and `signoff run` on every configuration in `signoff/`. CI runs `bash .ci/run`, which calls `make test`.

## Design failures

Each design failure met on the way has a short note with its cause and fix in `doc/failures/`. The design review of the plan is in `doc/design_review.rst`.
