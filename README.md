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

Every figure below comes from one clean-clone `bash .ci/run` (`signoff run signoff/anitri.toml`) of commit bf0496d, beside the locked files, on 8 cores. It took 79 minutes of wall time and 340 CPU minutes and ended in SIGNOFF OPEN: 20 of 26 specification items passed, the lock check passed and all three planted faults were caught (the fault runs took 27 of the 79 minutes, because the filter fault reruns the 12-minute model bench at each corner). The source column says whether a figure comes from a noiseless transient of the schematic with estimated wire loads, from the real-number model fitted to schematic blocks at the same corner, or from the noise budget, which gives estimates only. Nothing comes from an extracted layout. Later commits changed documents, the pending list, the tune bench's time-out (80 to 100 minutes, twice its 45 CPU minutes at fast in this run), a comment in the loop bench and a shared helper for the piecewise-linear integrals of the measurement code (unit tests pass, and the power figure read again from this run's typical loop data is 8.523 mW as before); no whole run was made after them.

| Row (figure) | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Source | Status |
|---|---|---|---|---|---|---|
| lock_typical (lock_error_ns) | at most 0.5 ns | 0.0958 |  |  | schematic PFD, pump, filter, comparators and bias with fitted behavioural oscillator and divider (loop, settling run) | met |
| lock_corners (lock_error_ns) | at most 0.5 ns | 0.0958 | 0.1897 | 0.0664 | the same (loop, settling run) | met |
| model_agreement (model_error_pct) | at most 20 % | 24.17 | 45.03 | 25.07 | whole schematic IP against a linear model (loop, transistor run) | missed |
| power (power_mw, locked near 1.0 GHz) | at most 15 mW | 8.5230 |  |  | whole schematic IP (loop, transistor run) | met |
| range_low (fmin_ghz) | at most 0.80 GHz | 0.58166 | 0.56340 | 0.66251 | schematic, tune | met |
| range_high (fmax_ghz) | at least 1.00 GHz | 1.84338 | 1.83239 | 1.94297 | schematic, tune | met |
| band_overlap (overlap_pct, worst pair) | at least 30 % | 297.2 | 174.9 | 319.9 | schematic, tune | met |
| quadrature (phase_error_deg) | at most 5 deg | 1.12 to 6.30 (19 of 20 samples) |  |  | schematic, quad | missed |
| varactor_ratio (gain_ratio), the project's own row | at most 1.5 | 1.2104 | 1.1270 | 1.2573 | schematic, varactor | met |
| monitor_count (count_error) | at most 1 count | 0 | 0 | 0 | schematic prescaler, RTL counter | met |
| monitor_flag (offset_flag) | at least 1 | 1 | 1 | 1 | schematic prescaler, RTL counter | met |
| monitor_quiet (false_flag) | at most 0 | 0 | 0 | 0 | schematic prescaler, RTL counter | met |
| lock_time (lock_us, worst of N = 16 and 20 over 8 counter phases) | at most 20 us | 17.7790 | 17.8990 | 17.5790 | model | met |
| bandwidth (bandwidth_mhz, lowest and highest) | 1.5 to 4.5 MHz | 1.7574, 2.5228 | 1.9259, 2.2718 | 1.8677, 2.3439 | model | met |
| phase_margin (phase_margin_deg) | at least 55 deg | 59.426 | 60.421 | 60.093 | model | met |
| jitter (jitter_ps, 10 kHz to 100 MHz) | at most 12 ps | 3.1943 | 2.8161 | 2.9055 | estimate: noise budget, schematic ring, model loop | met |
| drift_slip (drift_slips) | 0 | 0 | 0 | 0 | model | met |
| drift_lock (drift_lost) | 0 | 0 | 0 | 0 | model | met |
| drift_recovery (drift_recover_us) | at most 2 us | 0.101064 | 0.12132 | 0.0806925 | model | met |
| logic_bench (failures) | 0 | 0 | | | model and RTL, logic | met |
| logic_cases (cases) | at least 6 | 31 | | | model and RTL, logic | met |
| logic_reset (reset_unknowns) | 0 | 0 | | | RTL in Icarus, logic | met |

| Design figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Source |
|---|---|---|---|---|
| band at 1.0 GHz (band_at_1ghz) | 25 | 24 | 31 | schematic, tune |
| oscillator gain across the window at that band, MHz/V (kvco_mhz_per_v) | 158.21 | 144.49 | 154.68 | schematic, tune |
| local gain ratio at 0.3, 0.5 and 0.7 vdd, band near 1.0 GHz (gain_ratio_1p00) | 1.0819 | 1.1472 | 1.2588 | schematic, tune |
| the same near 0.8 GHz (gain_ratio_0p80) | 1.0579 | 1.1323 | 1.2673 | schematic, tune |
| varactor swing over the window, LSB (swing_lsb) | 4.917 | 3.452 | 6.042 | schematic, tune |
| largest band step, % (band_step_max_pct) | 2.785 | 2.998 | 2.413 | schematic, tune |
| control load on vctrl, pF (vctrl_load_pf) | 0.3943 | 0.3651 | 0.4376 | schematic, tune |
| loop start band (start_band) | 25 | 24 | 31 | schematic, loop |
| loop pump code from the measured gain (pump_code) | 11 | 17 | 12 | schematic, loop |
| loop deck against the start deck, % (loop_offset_pct) | 0.050 | 0.047 | 0.068 | schematic, loop |
| settling time to within 0.5 ns, ns (settle_ns) | 180.0 | 100.0 | 480.0 | loop, settling run |
| feedback count a reference period (count) | 20 | 20 | 20 | schematic, loop, transistor run |
| sign of the correction of a 0.5 ns step (correction_sign) | 1 | 1 | 1 | schematic, loop, transistor run |
| ring figure of merit, dB (ring_fom_db, estimate) | 149.65 | 151.80 | 148.91 | noise budget |
| calibrated pump code at N = 16 and 20 (pump_code_n16, pump_code_n20) | 17, 12 | 20, 16 | 16, 11 | model |

| Bench | CPU minutes, typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| loop | 17.30 | 16.12 | 25.66 |
| tune | 36.34 | 33.26 | 45.02 |
| model | 12.52 | 11.92 | 12.55 |
| monitor | 14.37 | 13.72 | 15.08 |
| varactor | 2.49 | 2.04 | 3.15 |
| quad, the 19 samples that ran at typical | 23.6 in all (1.14 to 1.40 a sample) | | |

The tune and monitor benches were then cut in CPU time. The table gives single runs of the bench on two cores of the same machine with other work running, before (16c5ea3) and after the cut, at the corners that were run. The figures agree with the earlier code: at typical every band frequency within 0.003 %, overlaps within 0.4 points and gain ratios within 0.001, at fast the row and design figures of the tune bench within the last digit of the table above, and every monitor count and flag unchanged at typical and fast. The slow corner was not run after the cut.

| Bench, single run | typ_1p20V_25C | fast_1p26V_m40C |
|---|---|---|
| tune before | 24.96 | |
| tune after | 17.97 | 21.76 |
| monitor before | 13.13 | 15.18 |
| monitor after | 11.96 | 12.62 |

The loop bench uses the specification's two-run method (`doc/loop.rst`). The settling run has the PFD, pump, filter, window comparators and bias as schematic transistors around a behavioural oscillator and divider fitted at the same corner, starts from preset with a 1.8 to 1.9 ns phase error and runs 150 reference cycles, and lock_error_ns is its largest edge error over the last 20. The transistor run then takes the whole schematic IP for ten reference cycles, started from the settling run's end state, and shows the divider's count of 20 and an up pulse and a vctrl rise after a 0.5 ns reference step. The loop settles inside the comparator window at every corner. model_agreement compares that transistor run with a linear model of the same loop and misses at every corner, because the transistor loop removes its error more slowly than the fitted pump current and oscillator slope predict; the cause is not traced.

The model bench fits every block at its corner on short runs, writes the real-number model's parameters, computes the open-loop crossover and margin of the exact third-order network with half a reference period of delay in every band that N = 16 to 20 use, at both window ends, with the pump code that the sequencer's rule picks, and then runs the model with the logic (`doc/fitting.rst`, `doc/model.rst`). With the 5-bit pump and the filter of the loop dynamics plan the crossover stays between 1.76 and 2.52 MHz and the margin above 59 deg at every corner. The jitter estimate of 2.8 to 3.2 ps comes from the noise budget with the ring tails on their filtered bias (`doc/noise.rst`).

The quad bench's worst sample reads 6.30 deg, and one of its 20 mismatch samples found no operating point in this run. A third sizing attempt met 5 deg on a scratch copy but slows the bank by about 12 %, so it waits for the range to be rerun with it (`doc/attempts/quadrature-3.md`).

Items that are not met or not built are listed, with their reasons, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs |
|---|---|
| loop | by the two-run method: start band and gain from two short oscillator runs, fits of the oscillator and divider at the corner, a settling run of 150 reference cycles with the transistor PFD, pump, filter, comparators and bias around a behavioural oscillator and divider, then ten reference cycles of the whole transistor IP started in lock with a 0.5 ns reference step, compared with a linear model of the loop (`doc/loop.rst`) |
| tune | all 64 bands at both window ends in four transients side by side, each led in by the two bands before it, then one transient for the local gain at the window's ends and centre in the bands nearest 0.80 and 1.00 GHz, with the dividers and prescalers on the phases cut to their input cells |
| quad | three bands at mid-window, 20 mismatch samples at typical |
| varactor | a probe of bands 12, 20, 28 and 36 at mid-window, then the band nearest 1.0 GHz at 0.25 to 0.75 vdd in steps of 0.1 vdd after two lead-in segments, giving the local gain at 0.3 to 0.7 vdd |
| monitor | the prescaler with its driver and loads and the frequency_monitor RTL co-simulated in Icarus through d_cosim, for 0.80 and 1.00 GHz exact and 2 % either side, six runs side by side that stop 15 ns after the first reading |
| model | block fits on short runs (oscillator at 4 bands and 3 control voltages, its temperature at -40, 25 and 125 C, pump, filter, comparators, PFD), crossover and margin in every band in use, the model's lock and drift cases, and the noise budget |
| logic | the closed-loop testbench on the real-number model with each corner's placeholder parameter set (31 runs, the drift ramp among them) and the logic's reset test in Icarus, one corner |

The tune bench reads only the ring nodes, so each phase carries the input cells of its loads and nothing behind them. The feedback divider is cut to its first div23_tspc, which with P = 0 divides by two as the dummies do, and each prescaler to its first flip-flop, which the bench takes from the corner's prescaler netlist. The decks use ngspice's KLU solver. Against the IP's full loads and the default solver, the segment frequencies of bands 0 to 15 at typical agree to 0.003 %. The bench writes each band's frequency at the two window ends to `tune_bands.txt` in its run folder, with the commit it ran on.

Each oscillator deck reads high for about 100 ns after its start, so every chunk of the tune bench after the first is led in by the two bands before it. A lead of one segment moved the first band of a chunk by 0.21 to 0.24 % and the overlaps at the chunk boundaries by up to 80 points at typical. Note that even the two-band lead leaves the first pair of each chunk apart from its neighbours (297 and 298 % for bands 48 and 49 and for bands 32 and 33, against about 390 % for the even pairs around them, typical), and these boundary pairs give the worst band_overlap figure at typical.

The monitor bench drives the prescaler as the core does. A 50 ps pulse source with 500 ohm of source resistance feeds a swing amplifier, whose output also carries an output buffer with 200 fF on its pin, a dummy first divider stage and the estimated wire loads. Note that ngspice lowers trtol to 1 for the whole circuit when any XSPICE device is present, so the deck sets xtrtol back to the default of the other benches.

The planted faults are a varactor tied to the wrong node (caught on the varactor bench's own row), the loop filter's R1 drawn at twice its length (caught on phase_margin) and a drift tracker that steps the wrong way (caught on logic_bench).

The first-cut block benches are plain ngspice decks in `benches/cells/`, run with `make bench-NAME` at the typical corner or with `CORNER=...`. Their figures are design data and are not held to limits. The deck `benches/behavioural/loop_behavioural.sp` closes the loop on ideal blocks around the first filter and is kept outside the IP (`make behavioural`).

## Tools

The project needs ngspice 45 (with its d_cosim library for Icarus), xschem, Icarus Verilog, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with numpy (and matplotlib for the plots) and the sign-off command `signoff`, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Set-up:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
mkdir -p "$HOME/.xschem"
```

Then `make` builds the netlists, `make loop` runs the loop bench at the typical corner (`CORNER=` picks another) and prints its lock figures, `make logic-tests` runs the logic's reset test and directed testbenches in Icarus, and `make test` runs the unit tests of the measurement code, the logic's tests and `signoff run` on every configuration in `signoff/`. CI runs `bash .ci/run`, which calls `make test`.

`python3 tools/plot_tuning.py build/signoff/anitri` draws the tune bench's band tables of a whole run at the three corners into `doc/plots/tuning_curves.png`, with the commit of the run in its title.

`make noise` runs the noise budget at the three corners and prints its jitter estimate by source. Its method and its figures, all estimates from the schematic ring and a model loop, are in `doc/noise.rst`.

## Design failures

Each design failure met on the way has a short note with its cause and fix in `doc/failures/`. The design review of the plan is in `doc/design_review.rst`.
