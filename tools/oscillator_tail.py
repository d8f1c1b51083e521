#!/usr/bin/env python3
"""Frequency tail of the loaded oscillator after full-window vctrl steps both ways, with the varactor gate
biases' excursions, outside CI:

    signoff sim tools/oscillator_tail.toml tail --corner slow_1p14V_125C -j 2 --out FOLDER
"""
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402

BAND = 21
HOLD_NS = 200.0
LOW_SHARE = 0.3
HIGH_SHARE = 0.7
DELAYS_NS = (20.0, 40.0, 80.0)
FIRST_READ_NS = 20.0
READ_STEP_NS = 5.0
HALF_WINDOW_NS = 5.0
SETTLED_NS = 20.0
BEFORE_NS = 10.0

# the varactor bench's loads, ceiling and damping
OPTIONS = "xmu=0.4 klu"
MAX_STEP_PS = 20.0

# gate biases and vctrl take the first columns, and the six ring nodes stay in columns 6 to 11
PROBES = ("vvar_low", "vvar_high", "vctrl", "ph0")
BIASES = ("vvar_low", "vvar_high")


def sequence(vdd):
    """Bands and control voltages of the deck: the window's low end held, a step up, a step down."""
    low, high = LOW_SHARE * vdd, HIGH_SHARE * vdd
    return [BAND] * 4, [low, low, high, low]


def step_times(segment_ns=HOLD_NS):
    """Start of the step up and of the step down, in seconds."""
    begin = oscillator.starts(4, segment_ns)
    return begin[2] * 1e-9, begin[3] * 1e-9


def ring_edges(time, nodes, level):
    return [measure.crossings(time, node, level, rising=True) for node in nodes]


def frequency_between(edges, begin, end):
    """Output frequency over [begin, end], as three times the ring's, from whole cycles of each node."""
    rates = []
    for node in edges:
        inside = [edge for edge in node if begin <= edge <= end]
        if len(inside) < 2:
            raise measure.MeasureError(f"{len(inside)} ring edges in {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
        rates.append(measure.frequency(inside))
    return 3.0 * sum(rates) / len(rates)


def frequency_at(edges, moment, half_window=HALF_WINDOW_NS * 1e-9):
    return frequency_between(edges, moment - half_window, moment + half_window)


def tail(edges, step, end, before):
    """Settled frequencies before and after one step, and the error left at each moment after it.

    before is the settled frequency that the step leaves. Each error is the frequency's distance from
    the one settled at the hold's end, in percent of the step, positive past the target."""
    after = frequency_between(edges, end - SETTLED_NS * 1e-9, end)
    if after == before:
        raise measure.MeasureError("the step did not move the frequency")
    moments = []
    delay = FIRST_READ_NS
    while step + (delay + HALF_WINDOW_NS) * 1e-9 <= end - SETTLED_NS * 1e-9:
        moments.append(delay)
        delay += READ_STEP_NS
    if any(wanted not in moments for wanted in DELAYS_NS):
        raise measure.MeasureError("the hold is too short for the delays read")
    errors = {delay: 100.0 * (frequency_at(edges, step + delay * 1e-9) - after) / (after - before)
              for delay in moments}
    return after, errors


def worst(errors):
    """The error of largest size among the readings of both steps, with its sign."""
    values = [value for reading in errors for value in reading.values()]
    if not values:
        raise measure.MeasureError("no tail readings")
    return max(values, key=abs)


def excursion(time, value, step, end):
    """A bias net's level before a step, its largest move after it, with its sign, and its move at the
    first delay read, in volts."""
    ahead = [level for moment, level in zip(time, value) if step - BEFORE_NS * 1e-9 <= moment <= step]
    after = [(moment, level) for moment, level in zip(time, value) if step < moment <= end]
    if len(ahead) < 2 or not after:
        raise measure.MeasureError(f"no samples of the bias around the step at {step * 1e9:.1f} ns")
    level = sum(ahead) / len(ahead)
    peak = max((found - level for _, found in after), key=abs)
    later = [found for moment, found in after if moment >= step + DELAYS_NS[0] * 1e-9]
    if not later:
        raise measure.MeasureError("the bias table ends before the first delay")
    return level, peak, later[0] - level


def read(path, vdd):
    """Every figure of one run's table."""
    time, columns = measure.read_table(path, oscillator.COLUMNS)
    edges = ring_edges(time, columns[6:12], vdd / 2)
    up, down = step_times()
    stop = oscillator.stop_ns(4, HOLD_NS) * 1e-9
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the table ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    low = frequency_between(edges, up - SETTLED_NS * 1e-9, up)
    high, rising = tail(edges, up, down, low)
    low_end, falling = tail(edges, down, stop, high)

    found = {"low_ghz": low / 1e9, "high_ghz": high / 1e9, "low_end_ghz": low_end / 1e9,
             "span_pct": 100.0 * (high - low) / low}
    for name, errors in (("up", rising), ("down", falling)):
        for delay in DELAYS_NS:
            found[f"{name}_{delay:.0f}ns_pct"] = errors[delay]
    found["worst_after_20ns_pct"] = worst([rising, falling])
    for index, name in enumerate(BIASES):
        for step, end, label in ((up, down, "up"), (down, stop, "down")):
            level, peak, later = excursion(time, columns[index], step, end)
            if label == "up":
                found[f"{name}_v"] = level
            found[f"{name}_{label}_peak_mv"] = 1e3 * peak
            found[f"{name}_{label}_{DELAYS_NS[0]:.0f}ns_mv"] = 1e3 * later
    return found


def bias_deck(includes, vdd):
    """The bias cell alone at its operating point, for its supply current."""
    return "\n".join([
        "bias cell supply current", includes.rstrip(), f"vdd vdd 0 {vdd}",
        "xbias vbn vbn_ring vbp vvar_low vvar_high 0 vdd 0 bias",
        f".option rshunt={oscillator.RSHUNT_OHM:g}",
        ".control", "op", "let bias_ua = -1e6 * i(vdd)", "print bias_ua", ".endc", ".end"]) + "\n"


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)

    bands, controls = sequence(vdd)
    loads = oscillator.ring_loads(env["SIGNOFF_NETLIST"])
    steps = oscillator.deck(includes, vdd, bands, controls, HOLD_NS, title="oscillator tail after vctrl steps",
                            options=OPTIONS, loads=loads, outputs=PROBES, max_step_ps=MAX_STEP_PS)
    place = os.path.join(folder, "steps")
    spice.cleanup(place, "oscillator.dat")
    logs = spice.run_together([(place, "steps", steps), (os.path.join(folder, "bias"), "bias", bias_deck(includes, vdd))])

    found = read(os.path.join(place, "oscillator.dat"), vdd)
    current = spice.figures(logs[1]).get("bias_ua")
    if current is None:
        raise measure.MeasureError("the bias deck printed no supply current")
    lines = [f"band = {BAND}"] + [f"{name} = {value:.5g}" for name, value in found.items()]
    lines.append(f"bias_ua = {current:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"tail_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"oscillator tail failed: {error}", file=sys.stderr)
        sys.exit(1)
