#!/usr/bin/env python3
"""Local gain of the loaded oscillator across the comparator window, in the bands nearest 1.0 and 0.8 GHz."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402

TARGETS_HZ = (1.0e9, 0.8e9)
PROBE_BANDS = [12, 20, 28, 36, 44, 52]
LAST_BAND = 63
SEGMENT_NS = 10.0
# band 52 runs near 0.4 GHz at slow, -40 C and 1.14 V, and a 10 ns segment holds too few edges there
PROBE_SEGMENT_NS = 14.0
LEAD = 2

# Only the ring is read, so the deck has the tune bench's ring loads, but not its 30 ps ceiling. With
# xmu at 0.4, 30 ps read the ring 0.16 % higher and the gain ratio 2.4 % higher at fast_1p26V_m40C,
# while at 20 ps the ring loads read within 0.03 % and the ratio within 0.5 % of the input loads.
MAX_STEP_PS = 20.0

# Trapezoidal steps with xmu at 0.4 damp the ringing of the stiff node inside each MIM
# capacitor; at the default 0.5 a band step at the fast corner can end in "timestep too small".
OPTIONS = "xmu=0.4 klu"


def frequencies(env, folder, name, bands, controls, segment_ns=SEGMENT_NS):
    vdd = float(env["SIGNOFF_VDD"])
    place = os.path.join(folder, name)
    spice.cleanup(place, "oscillator.dat")
    loads = oscillator.ring_loads(env["SIGNOFF_NETLIST"])
    spice.run(place, name, oscillator.deck(spice.includes(env), vdd, bands, controls, segment_ns, options=OPTIONS,
                                           loads=loads, outputs=oscillator.PHASES, max_step_ps=MAX_STEP_PS))
    time, columns = measure.read_table(os.path.join(place, "oscillator.dat"), oscillator.COLUMNS)
    return oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(bands), segment_ns)


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    # band probe at the window centre
    probed = frequencies(env, folder, "probe", PROBE_BANDS, [0.5 * vdd] * len(PROBE_BANDS), PROBE_SEGMENT_NS)
    chosen = [tuning.nearest_band(PROBE_BANDS, probed, target, LAST_BAND) for target in TARGETS_HZ]

    # both bands swept across the window in one run
    bands, controls = tuning.band_sweeps(chosen, vdd, lead=LEAD)
    swept = frequencies(env, folder, "sweep", bands, controls)
    gains = tuning.split_gains(swept, chosen, vdd, lead=LEAD)
    length = len(swept) // len(chosen)
    ratios = [tuning.gain_ratio(band_gains) for band_gains in gains]

    lines = [f"probe{index + 1}_ghz = {frequency / 1e9:.5f}" for index, frequency in enumerate(probed)]
    for index, (suffix, band, band_gains) in enumerate(zip(("", "_low"), chosen, gains)):
        found = swept[index * length + LEAD:(index + 1) * length]
        lines.append(f"band{suffix} = {band}")
        lines += [f"freq{point + 1}{suffix}_ghz = {frequency / 1e9:.5f}" for point, frequency in enumerate(found)]
        lines += [f"gain{point + 1}{suffix}_mhz_per_v = {gain / 1e6:.2f}" for point, gain in enumerate(band_gains)]
    lines.append(f"gain_ratio = {ratios[0]:.4f}")
    lines.append(f"gain_ratio_low = {ratios[1]:.4f}")
    lines.append(f"window_ratio = {max(ratios):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"varactor_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"varactor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
