#!/usr/bin/env python3
"""All 64 bands at both window ends, in two transients of the loaded oscillator run side by side,
then the local gain across the window in the bands nearest 0.80 and 1.00 GHz."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402

BANDS = 64
CHUNKS = 2
SEGMENTS = 2 * BANDS
CHUNK_SEGMENTS = SEGMENTS // CHUNKS
TARGET_HZ = 1.0e9
LOAD_BANDS = (16, 32, 48)
LOAD_WINDOW_NS = 6.0

# The ring is still settling from the control step when a segment ends, so a shorter segment reads a
# narrower window. At slow_1p14V_125C, reading only to 10 ns would raise the low end by 0.095 % on
# average (0.67 % at most) and lower the high end by 0.048 %, 1.5 to 2 % of the window's span.
SEGMENT_NS = 13.0

# KLU gives the same segment frequencies as the default sparse solver to five digits, with a
# quarter less CPU time on these decks
OPTIONS = "klu"

# The ring runs at 130 to 580 MHz across bands and corners, so 30 ps gives at least 57 steps a ring
# cycle. With the ring loads at fast_1p26V_m40C, 30 ps read the 128 segments 0.005 to 0.058 % lower
# than the input loads at 20 ps, the overlaps within 3.2 points and the local gains within 0.4 %.
MAX_STEP_PS = 30.0

# Each chunk after the first starts two bands early and drops their readings. The ring reads
# high for about 100 ns after its start, by 0.2 % at 30 ns against the same band at 60 ns, and
# the overlaps at the chunk boundaries move by up to 80 points with a lead of one segment. Even two
# bands do not hold them: at fast_1p26V_m40C band 16 at the low end read 0.18 % lower after the
# lead than in a continuous run and the overlap of bands 15 and 16 34 points lower, so the bands run
# in two chunks, which also fills two cores.
LEAD_SEGMENTS = 4

# local gain at the window's low end, centre and high end, in the bands nearest these
GAIN_TARGETS_HZ = (0.80e9, 1.00e9)
GAIN_CENTRES = (0.3, 0.5, 0.7)
GAIN_LEAD = 2


def sequence(low, high):
    """Bands and control voltages of the whole run, each band at the low then the high window end."""
    bands, controls = [], []
    for band in range(BANDS):
        bands += [band, band]
        controls += [low, high]
    return bands, controls


def vctrl_load(runs, low, high):
    """Charge drawn from the vctrl source at each low-to-high step, over the voltage step, in pF.
    runs holds each chunk's time and vctrl current."""
    if len(runs) != CHUNKS:
        raise measure.MeasureError(f"{len(runs)} chunk runs, expected {CHUNKS}")
    values = []
    for band in LOAD_BANDS:
        chunk, index = oscillator.locate(2 * band + 1, CHUNK_SEGMENTS, LEAD_SEGMENTS)
        time, current = runs[chunk]
        start = oscillator.starts(index + 1, SEGMENT_NS)[index] * 1e-9
        stop = start + LOAD_WINDOW_NS * 1e-9
        charge = -measure.mean_power(time, current, 1.0, start, stop) * (stop - start)
        values.append(charge / (high - low) * 1e12)
    return sum(values) / len(values)


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    low, high = 0.3 * vdd, 0.7 * vdd
    bands, controls = sequence(low, high)

    # chunks side by side
    includes = spice.includes(env)
    loads = oscillator.ring_loads(env["SIGNOFF_NETLIST"])
    jobs, counts = [], []
    for chunk in range(CHUNKS):
        begin, end = oscillator.chunk_segments(chunk, SEGMENTS, CHUNK_SEGMENTS, LEAD_SEGMENTS)
        place = os.path.join(folder, f"bands{chunk * CHUNK_SEGMENTS // 2:02d}")
        spice.cleanup(place, "oscillator.dat")
        jobs.append((place, "tune", oscillator.deck(includes, vdd, bands[begin:end], controls[begin:end], SEGMENT_NS,
                                                      options=OPTIONS, loads=loads, outputs=oscillator.PHASES,
                                                      max_step_ps=MAX_STEP_PS)))
        counts.append(end - begin)
    spice.run_together(jobs)

    # segment frequencies of all chunks
    runs, chunks = [], []
    for (place, _, _), count in zip(jobs, counts):
        time, columns = measure.read_table(os.path.join(place, "oscillator.dat"), oscillator.COLUMNS)
        runs.append((time, columns[5]))
        chunks.append(oscillator.ring_frequencies(time, columns[6:12], vdd / 2, count, SEGMENT_NS))
    found = oscillator.join(chunks, SEGMENTS, CHUNK_SEGMENTS, LEAD_SEGMENTS)
    at_low, at_high = found[0::2], found[1::2]
    tuning.write_band_table(os.path.join(folder, tuning.BAND_TABLE), spice.commit(), env["SIGNOFF_CORNER"], low, high,
                            at_low, at_high)

    lines = [f"fmin_ghz = {at_low[-1] / 1e9:.5f}", f"fmax_ghz = {at_high[0] / 1e9:.5f}"]
    shares = measure.band_overlaps(at_low, at_high)
    lines += [f"overlap_pct = {share:.2f}" for share in shares if share is not None]
    lines.append(f"reversed_steps = {sum(1 for share in shares if share is None)}")

    steps = [100.0 * (at_low[band] - at_low[band + 1]) / at_low[band] for band in range(BANDS - 1)]
    lines.append(f"band_step_max_pct = {max(steps):.3f}")
    lines.append(f"band_step_min_pct = {min(steps):.3f}")
    nearest = min(range(BANDS), key=lambda band: abs((at_low[band] + at_high[band]) / 2 - TARGET_HZ))
    gain = (at_high[nearest] - at_low[nearest]) / (high - low)
    lines.append(f"band_at_1ghz = {nearest}")
    lines.append(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    lines.append(f"swing_lsb = {(at_high[nearest] - at_low[nearest]) / (at_low[nearest - 1] - at_low[nearest]):.3f}")
    lines.append(f"vctrl_load_pf = {vctrl_load(runs, low, high):.4f}")

    # local gains in the bands nearest 0.80 and 1.00 GHz
    chosen = [min(range(BANDS), key=lambda band: abs((at_low[band] + at_high[band]) / 2 - target))
              for target in GAIN_TARGETS_HZ]
    place = os.path.join(folder, "gains")
    spice.cleanup(place, "oscillator.dat")
    swept_bands, swept_controls = tuning.band_sweeps(chosen, vdd, GAIN_CENTRES, lead=GAIN_LEAD)
    spice.run(place, "gains", oscillator.deck(includes, vdd, swept_bands, swept_controls, SEGMENT_NS,
                                             options=OPTIONS, loads=loads, outputs=oscillator.PHASES,
                                             max_step_ps=MAX_STEP_PS))
    time, columns = measure.read_table(os.path.join(place, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(swept_bands), SEGMENT_NS)
    for target, band, gains in zip(GAIN_TARGETS_HZ, chosen, tuning.split_gains(found, chosen, vdd, GAIN_CENTRES, lead=GAIN_LEAD)):
        name = f"{target / 1e9:.2f}".replace(".", "p")
        lines.append(f"gain_band_{name} = {band}")
        for place_name, gain in zip(("low", "centre", "high"), gains):
            lines.append(f"gain_{name}_{place_name}_mhz_per_v = {gain / 1e6:.2f}")
        lines.append(f"gain_ratio_{name} = {tuning.gain_ratio(gains):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"tune_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        sys.exit(1)
