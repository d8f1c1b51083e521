#!/usr/bin/env python3
"""All 64 bands at both window ends in one transient of the loaded oscillator."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

BANDS = 64
TARGET_HZ = 1.0e9
LOAD_BANDS = (16, 32, 48)
LOAD_WINDOW_NS = 6.0
SEGMENT_NS = 10.0


def vctrl_load(time, current, count, low, high):
    """Charge drawn from the vctrl source at each low-to-high step, over the voltage step, in pF."""
    begin = oscillator.starts(count, SEGMENT_NS)
    values = []
    for band in LOAD_BANDS:
        index = 2 * band + 1
        start = begin[index] * 1e-9
        stop = start + LOAD_WINDOW_NS * 1e-9
        charge = -measure.mean_power(time, current, 1.0, start, stop) * (stop - start)
        values.append(charge / (high - low) * 1e12)
    return sum(values) / len(values)


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    low, high = 0.3 * vdd, 0.7 * vdd
    bands, controls = [], []
    for band in range(BANDS):
        bands += [band, band]
        controls += [low, high]

    spice.run(folder, "tune", oscillator.deck(spice.includes(env), vdd, bands, controls, SEGMENT_NS))
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(bands), SEGMENT_NS)
    at_low, at_high = found[0::2], found[1::2]

    print(f"fmin_ghz = {at_low[-1] / 1e9:.5f}")
    print(f"fmax_ghz = {at_high[0] / 1e9:.5f}")
    shares = measure.band_overlaps(at_low, at_high)
    for share in shares:
        if share is not None:
            print(f"overlap_pct = {share:.2f}")
    print(f"reversed_steps = {sum(1 for share in shares if share is None)}")

    steps = [100.0 * (at_low[band] - at_low[band + 1]) / at_low[band] for band in range(BANDS - 1)]
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    nearest = min(range(BANDS), key=lambda band: abs((at_low[band] + at_high[band]) / 2 - TARGET_HZ))
    gain = (at_high[nearest] - at_low[nearest]) / (high - low)
    print(f"band_at_1ghz = {nearest}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"swing_lsb = {(at_high[nearest] - at_low[nearest]) / (at_low[nearest - 1] - at_low[nearest]):.3f}")
    print(f"vctrl_load_pf = {vctrl_load(time, columns[5], len(bands), low, high):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tune_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
