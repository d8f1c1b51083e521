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
LOWEST_HZ, HIGHEST_HZ = 0.80e9, 1.00e9
RING_CYCLE = 3

# The spacings settle with the swing amplifiers' input capacitors and the varactor gates' coupling,
# about 4 ns each, and a band step disturbs them again. Read from 15.5 ns after the start and 10 ns
# after each step, the spacings came within 0.2 deg of runs held 30 ns and more in every band, about
# the spread between two orderings of the same deck.
FIRST_NS = 24.5
FIRST_SETTLE_NS = 15.5
SEGMENT_NS = 19.0
SETTLE_NS = 10.0

# Edges are read to a fraction of a degree (2.8 ps a degree at 1 GHz). A 20 ps ceiling read within
# 0.04 deg of 10 ps, while 30 and 40 ps moved spacings by up to 0.3 deg and saved 7 % of the time
# at most.
STEP_PS = 20

# The operating point puts the combined nodes at their running mean, so that the swing amplifiers'
# input capacitors start near their running charge rather than at one instant of the ring's cycle.
COMBINED_SHARE = 0.375

OUTPUTS = ["clk0", "clk90", "clk180", "clk270"]


def starts(count):
    return [0.0] + [FIRST_NS + SEGMENT_NS * index for index in range(count - 1)]


def stop_ns(count):
    return FIRST_NS + SEGMENT_NS * (count - 1)


def windows(count):
    """Start and end in seconds of each band's reading."""
    if count < 1:
        raise ValueError("no bands")
    spans = [(FIRST_SETTLE_NS, FIRST_NS)]
    spans += [(begin + SETTLE_NS, begin + SEGMENT_NS) for begin in starts(count)[1:]]
    return [(begin * 1e-9, end * 1e-9) for begin, end in spans]


def loads(netlist):
    """The phases' loads as in the IP, with the feedback divider and its dummies cut to the clocked gates
    of their first div23_tspc and each prescaler to its clocked gates. The output buffers into 200 fF stay."""
    lines = []
    for phase in (0, 90, 180, 270):
        lines += [f"xbuf{phase} ph{phase} clk{phase} vdd 0 output_buffer", f"cl{phase} clk{phase} 0 200f"]
    lines += [f"xdiv{phase} ph{phase} vdd 0 div23_tspc_gates" for phase in (0, 90, 180, 270)]
    lines += [f"xpre{phase} ph{phase} vdd 0 prescaler_gates" for phase in (0, 90, 180, 270)]
    lines += [f"xwph{phase} ph{phase} 0 cparasitic c=8f" for phase in (0, 90, 180, 270)]
    return (lines + oscillator.gate_replica(netlist, "div23_tspc", "fin", 1.0)
            + oscillator.gate_replica(netlist, "prescaler", "in", 1.0))


def deck(includes, vdd, netlist, bands=BANDS):
    begin = starts(len(bands))
    lines = ["output quadrature of the loaded oscillator", includes.rstrip(), f"vdd vdd 0 {vdd}",
             f"vctrl vctrl 0 {0.5 * vdd:.4f}"]
    lines += oscillator.bit_sources(("b", "012345"), bands, begin, vdd)
    lines += [
        "xvco vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high ph0 ph90 ph180 ph270 vdd 0 vco",
        "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias",
    ]
    lines += loads(netlist)

    # operating point
    lines.append(oscillator.start_line("xvco.xcore", vdd))
    lines.append(oscillator.phase_hold_line(vdd))
    lines.append(".ic " + " ".join(f"v(xvco.comb{phase})={COMBINED_SHARE * vdd:.4f}" for phase in (0, 90, 180, 270)))

    lines += [
        ".option rshunt=1e9",
        ".control",
        "save " + " ".join(f"v({name})" for name in OUTPUTS),
        f"tran 10p {stop_ns(len(bands)):.3f}n 0 {STEP_PS}p",
        "wrdata quad.dat " + " ".join(f"v({name})" for name in OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def band_readings(time, columns, level, count):
    """(frequency, spacings, ring cycles) of each band, from the outputs' rising edges in its window.
    A band outside 0.80 to 1.00 GHz gives its frequency alone, with no spacings and no ring cycles."""
    edges = [measure.crossings(time, column, level, rising=True) for column in columns]
    found = []
    for index, (low, high) in enumerate(windows(count)):
        phases = [[edge for edge in output if low <= edge < high] for output in edges]
        if len(phases[0]) < 3:
            raise measure.MeasureError(f"band {index}: {len(phases[0])} edges, the oscillator did not run")
        frequency = measure.frequency(phases[0])
        if not LOWEST_HZ <= frequency <= HIGHEST_HZ:
            found.append((frequency, None, 0))
            continue
        # triple push repeats its edges once a ring cycle, so read whole ring cycles only
        spacings, rings = measure.spacings_deg(phases, RING_CYCLE)
        found.append((frequency, spacings, rings))
    return found


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])

    spice.run(folder, "quad", deck(spice.includes(env), vdd, env["SIGNOFF_NETLIST"]))
    time, columns = measure.read_table(os.path.join(folder, "quad.dat"), len(OUTPUTS))
    worst = None
    for band, (frequency, spacings, rings) in zip(BANDS, band_readings(time, columns, vdd / 2, len(BANDS))):
        if spacings is None:
            continue
        error = measure.worst_departure(spacings, 90.0)
        print(f"quad_band = {band}")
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
