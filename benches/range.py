#!/usr/bin/env python3
"""Band 63 at the comparator window's low end and band 0 at its high end, on the loaded oscillator."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

SLOWEST, FASTEST = 63, 0
LOW, HIGH = 0.3, 0.7
SEGMENT_NS = 14.0

# Band 63 runs through the 20 ns start before the segment that is read, so the ring has settled
# (a later band 63 segment reads within 0.06 % of it at typical). Segments are 14 ns because band 63
# at slow and -40 C runs near 0.36 GHz, under the five ring edges that 10 ns would need.
LEAD = 1

# Only the ring is read, so the deck has the tune bench's ring loads and step ceiling.
MAX_STEP_PS = 30.0


def sequence(vdd, low=LOW, high=HIGH, lead=LEAD):
    """Bands and control voltages: the slowest band at the low end after its lead-in, then the fastest
    band at the high end."""
    bands = [SLOWEST] * (lead + 1) + [FASTEST]
    controls = [low * vdd] * (lead + 1) + [high * vdd]
    return bands, controls


def ends(path, vdd, lead=LEAD):
    """Output frequency of the slowest band at the low end and the fastest band at the high end,
    from the deck's wrdata table."""
    time, columns = measure.read_table(path, oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, lead + 2, SEGMENT_NS)
    return found[lead], found[lead + 1]


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    bands, controls = sequence(vdd)

    spice.cleanup(folder, "oscillator.dat")
    loads = oscillator.ring_loads(env["SIGNOFF_NETLIST"])
    spice.run(folder, "range", oscillator.deck(spice.includes(env), vdd, bands, controls, SEGMENT_NS,
                                               options="klu", loads=loads, outputs=oscillator.PHASES,
                                               max_step_ps=MAX_STEP_PS))
    lowest, highest = ends(os.path.join(folder, "oscillator.dat"), vdd)

    print(f"fmin_ghz = {lowest / 1e9:.5f}")
    print(f"fmax_ghz = {highest / 1e9:.5f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"range_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)
