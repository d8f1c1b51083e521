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

RESULTS_TABLE

Every figure above comes from a noiseless transient of the schematic with estimated wire loads. No figure comes from the model or from an extracted layout yet. Items that are not met or not built are listed, with their reasons, in `signoff/pending`, which CI prints.

## Benches

| Bench | What it runs | CPU minutes |
|---|---|---|
CPU_TABLE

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
