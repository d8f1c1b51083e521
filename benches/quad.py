#!/usr/bin/env python3
"""Output quadrature of the loaded oscillator, at the bands that fall inside 0.80 to 1.00 GHz."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

BANDS = [14, 19, 24]
SEGMENT_NS = 14.0
LOWEST_HZ, HIGHEST_HZ = 0.80e9, 1.00e9
RING_CYCLE = 3


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    controls = [0.5 * vdd] * len(BANDS)

    spice.run(folder, "quad", oscillator.deck(spice.includes(env), vdd, BANDS, controls, SEGMENT_NS,
                                                    hold_phases=True))
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.segment_frequencies(time, columns[0], vdd / 2, len(BANDS), SEGMENT_NS)
    worst = None
    for index, frequency in enumerate(found):
        if not LOWEST_HZ <= frequency <= HIGHEST_HZ:
            continue
        phases = [oscillator.segment_edges(time, columns[output], vdd / 2, len(BANDS), index, SEGMENT_NS)
                  for output in range(4)]
        # triple push repeats its edges once a ring cycle, so read whole ring cycles only
        spacings, rings = measure.spacings_deg(phases, RING_CYCLE)
        error = measure.worst_departure(spacings, 90.0)
        print(f"quad_band = {BANDS[index]}")
        print(f"quad_freq_ghz = {frequency / 1e9:.4f}")
        print(f"quad_ring_cycles = {rings}")
        for phase, spacing in zip((0, 90, 180, 270), spacings):
            print(f"quad_from_{phase}_deg = {spacing:.3f}")
        print(f"quad_sum_deg = {sum(spacings):.3f}")
        print(f"quad_band_error_deg = {error:.3f}")
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise measure.MeasureError("no probed band falls inside 0.80 to 1.00 GHz")
    print(f"phase_error_deg = {worst:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"quad_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
