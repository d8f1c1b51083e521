#!/usr/bin/env python3
"""The oscillator core alone, as drawn and extracted, against its schematic: band 0 at the comparator
window's high end and band 63 at its low end, with the swing amplifiers' input stages on its outputs."""
import os
import re
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import ring_start  # noqa: E402
import spice  # noqa: E402

LOW, HIGH = 0.3, 0.7
# 20 ns segments, because band 63 of the extracted core at slow runs near 0.25 GHz, under the five
# ring edges that a 14 ns segment's settled part would hold
SEGMENT_NS = 20.0
MAX_STEP_PS = 20.0

# band 63 twice, so that the segment read follows the 20 ns start
BANDS = (63, 63, 0)
SHARES = (LOW, LOW, HIGH)

LEAVES = ("ring_stage", "varactor_pair", "cap_bank", "combiner")
RING = tuple(f"ring{angle:03d}" for angle in range(0, 360, 30))
COMBINED = ("comb0", "comb90", "comb180", "comb270")
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-z]*)", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def amplifier_input():
    """The swing amplifier cut before its output stage, as the core's load."""
    return ring_start.without_output(os.path.join(spice.ROOT, "build", "cells", "swing_amplifier.spice"))


def schematic_includes():
    """The leaves and SPICE levels of the schematic core, with their estimated wire loads."""
    paths = [os.path.join(spice.ROOT, "build", "cells", leaf + ".spice") for leaf in LEAVES]
    paths += [os.path.join(spice.ROOT, "spice", level) for level in ("ring_core.sp", "oscillator_core.sp")]
    for path in paths:
        if not os.path.exists(path):
            raise spice.SpiceError(f"missing {path}")
    return [f".include {path}" for path in paths]


def deck(header, core, vdd, title):
    begin = oscillator.starts(len(BANDS), SEGMENT_NS)
    points = [f"0 {SHARES[0] * vdd:.4f}"]
    for start, share, before in zip(begin[1:], SHARES[1:], SHARES):
        if share != before:
            points += [f"{start:.3f}n {before * vdd:.4f}",
                       f"{start + oscillator.RAMP_NS:.3f}n {share * vdd:.4f}"]
    written = " ".join(f"v(xcore.{node})" for node in RING[::2])
    lines = [title, f".include {header}", *core,
             f".include {os.path.join(spice.ROOT, 'build', 'cells', 'bias.spice')}",
             *amplifier_input(),
             f"vdd vdd 0 {vdd}", f"vctrl vctrl 0 pwl({' '.join(points)})",
             *oscillator.bit_sources(("b", "012345"), BANDS, begin, vdd),
             "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias",
             "xcore vctrl b0 b1 b2 b3 b4 b5 vbn_ring vvar_low vvar_high " + " ".join(COMBINED)
             + " vdd 0 oscillator_core"]
    for node in COMBINED:
        lines += [f"xamp{node[4:]} {node} vdd 0 swing_amplifier_input", f"xw{node} {node} 0 cparasitic c=5f"]
    lines += [oscillator.start_line("xcore", vdd),
              f".option rshunt={oscillator.RSHUNT_OHM:g} klu",
              ".control", "save " + written,
              f"tran 10p {oscillator.stop_ns(len(BANDS), SEGMENT_NS):.3f}n 0 {MAX_STEP_PS:g}p",
              "wrdata core.dat " + written, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ends(path, vdd):
    """Output frequency of band 63 at the window's low end and band 0 at its high end, from the
    segments after the start."""
    time, columns = measure.read_table(path, len(RING) // 2)
    edges = sorted(edge for node in columns for edge in measure.crossings(time, node, vdd / 2, rising=True))
    found = []
    for index in (1, 2):
        low, high = oscillator.window(index, len(BANDS), SEGMENT_NS)
        inside = [edge for edge in edges if low <= edge < high]
        if len(inside) < 5:
            raise measure.MeasureError(f"segment {index}: {len(inside)} edges, the oscillator did not run")
        found.append(3.0 * measure.frequency(inside) / len(columns))
    return found[0], found[1]


def node_capacitance(netlist, nodes):
    """Capacitance in F from every capacitor of the netlist onto each node, coupling included."""
    total = {node: 0.0 for node in nodes}
    with open(netlist) as handle:
        text = handle.read()
    missing = [node for node in nodes if not re.search(rf"(?<![\w.]){node}(?![\w.])", text)]
    if missing:
        raise measure.MeasureError(f"{netlist} has no net " + " ".join(missing))
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        unit = match.group(4).lower()
        if unit not in SCALE:
            raise measure.MeasureError(f"capacitor value not understood: {line.strip()}")
        value = float(match.group(3)) * SCALE[unit]
        for node in {match.group(1), match.group(2)}:
            if node in total:
                total[node] += value
    return total


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    header = env["SIGNOFF_HEADER"]

    spice.cleanup(os.path.join(folder, "*"), "core.dat")
    jobs = [(os.path.join(folder, "extracted"), "core",
             deck(header, [f".include {env['SIGNOFF_NETLIST']}"], vdd, "oscillator core as drawn")),
            (os.path.join(folder, "schematic"), "core",
             deck(header, schematic_includes(), vdd, "oscillator core schematic"))]
    spice.run_together(jobs)
    lowest, highest = ends(os.path.join(folder, "extracted", "core.dat"), vdd)
    lowest_schematic, highest_schematic = ends(os.path.join(folder, "schematic", "core.dat"), vdd)

    print(f"fmax_ghz = {highest / 1e9:.5f}")
    print(f"fmin_ghz = {lowest / 1e9:.5f}")
    print(f"fmax_schematic_ghz = {highest_schematic / 1e9:.5f}")
    print(f"fmin_schematic_ghz = {lowest_schematic / 1e9:.5f}")
    print(f"fmax_loss_pct = {100 * (1 - highest / highest_schematic):.3f}")
    print(f"fmin_loss_pct = {100 * (1 - lowest / lowest_schematic):.3f}")
    for node, farads in node_capacitance(env["SIGNOFF_NETLIST"], RING + COMBINED).items():
        print(f"wiring_{node}_ff = {farads * 1e15:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
