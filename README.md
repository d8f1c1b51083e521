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

Each leaf block is one xschem schematic in `cells/`, and the levels above it (`ring_core`, `vco`, `divider`, `anitri`) are hand-written SPICE in `spice/`, with estimated wire loads as the kit's `cparasitic`. The 14 leaf cells are `ring_stage`, `varactor_pair`, `cap_bank`, `combiner`, `swing_amplifier`, `output_buffer`, `div23_tspc`, `div23`, `prescaler`, `pfd`, `charge_pump`, `loop_filter`, `bias` and `window_comparator`. The logic, the real-number model and the drawn rings are not built yet.

## Results

All figures are from noiseless transients of the schematic with estimated wire loads, run by `signoff sim signoff/anitri.toml BENCH --corner CORNER` at the commit that carries this table. Nothing here comes from the model or from an extracted layout, and no random jitter is given.

| Row | Limit | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Bench | Status |
|---|---|---|---|---|---|---|
| lock_typical (lock_error_ns) | at most 0.5 ns | 1.754 | | | loop | missed |
| lock_corners (lock_error_ns) | at most 0.5 ns | 1.754 | 3.294 | 1.202 | loop | missed |
| power (power_mw, locked near 1.0 GHz) | at most 15 mW | 6.73 | 5.54 | 8.12 | loop | met at typical |
| range_low (fmin_ghz) | at most 0.80 GHz | 0.545 | 0.522 | 0.615 | tune | met |
| range_high (fmax_ghz) | at least 1.00 GHz | 1.597 | 1.592 | 1.709 | tune | met |
| band_overlap (overlap_pct, worst pair) | at least 30 % | 139.6 | 42.9 | 383.2 | tune | met |
| quadrature (phase_error_deg, mismatch) | at most 5 deg | 0.51 to 8.14 (18 of 20 samples) | | | quad | missed |

Design data from the same runs:

| Figure | typ_1p20V_25C | slow_1p14V_125C | fast_1p26V_m40C | Bench |
|---|---|---|---|---|
| band at 1.0 GHz (band_at_1ghz) | 19 | 18 | 24 | tune |
| oscillator gain at that band (kvco_mhz_per_v) | 117 | 78 | 166 | tune |
| varactor swing over the window (swing_lsb) | 3.21 | 1.73 | 5.48 | tune |
| largest band step (band_step_max_pct) | 2.64 | 2.94 | 2.36 | tune |
| control load on vctrl (vctrl_load_pf) | 0.476 | 0.418 | 0.567 | tune |
| start band and vctrl for 1.0 GHz (start_band, start_vctrl_v) | 20, 0.716 | 19, 0.570 | 26, 0.690 | loop |
| quadrature without mismatch (phase_error_deg) | 0.34 | | | quad |

The quadrature samples come from the CI run of `signoff run signoff/anitri.toml`; in two of its 20 samples the operating point did not converge, so those samples gave no figure. The typical tune figures come from a run that counted clk0 edges; the slow and fast runs count the ring's six phases, which CI uses at every corner, because at the slow corner the swing amplifier does not follow band 0 at 1.6 GHz. The lock and power figures come from runs of 40 reference cycles after the preset release with an initial phase error of 1.9 ns. The loop slips one cycle after the release at typical and is still settling when the run ends, so the lock rows are missed. The cause is that preset does not clear the PFD, which then starts one feedback edge ahead (see the failure notes). The first loop of the project, before the ring stage's latch was removed and the bias was made stiff, held 0.49 ns over the same window at typical.

Every figure above comes from a noiseless transient of the schematic with estimated wire loads. No figure comes from the model or from an extracted layout yet. Items that are not met or not built are listed, with their reasons, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs | CPU minutes |
|---|---|---|
| loop | start band search, then the whole transistor deck at N = 20 for 40 reference cycles after the preset release | 28.6 (typ), 24.9 (slow), 37.0 (fast) |
| tune | one transient through all 64 bands at both window ends | 21.8 (typ), 21.5 (slow), 26.9 (fast) |
| quad | three bands at mid-window, each of 20 mismatch samples at typical | 1.0 to 1.4 a sample |
| first-cut block benches | one block each, at one corner | under 3 each |

The loop takes more than 30 CPU minutes at the fast corner, so the specification's two-run method is due there once the behavioural oscillator and dividers are fitted; it is not built yet.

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

Each design failure met on the way has a short note with its cause and fix in `docs/failures/`. The design review of the plan is in `doc/design_review.rst`.
