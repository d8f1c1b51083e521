#!/usr/bin/env python3
"""Compliance of the charge pump at the window's ends, and the pump bench's pulse pairs with a
reset pulse of choice. Runs as a command bench under signoff sim, outside CI."""
import argparse
import math
import os
import resource
import sys

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(BENCHES, "lib"))
import measure  # noqa: E402
import model  # noqa: E402
import pump  # noqa: E402
import pump_charge  # noqa: E402
import spice  # noqa: E402

# a current that falls under this share of its reference is out of compliance
SHARE = 0.97
SWEEP_STEP_V = 0.002
CENTRE = 0.5

# the sweep runs past both rails, because a 1 ns pulse at 37 units takes vp just beyond them
SWEEP_BEYOND_V = 0.1

# The down side's current comes from a loop (a2) that matches a replica at vp. Its output sits on
# a large cap_cmim and hardly moves within a pulse, so the held sweeps pin it where it settled at
# the level and show the current that a pulse sees.
HELD_NODE = "vgn"


def direction(side):
    """+1 for the up side, whose sources run out of headroom towards vdd, -1 for the down side."""
    if side not in ("up", "dn"):
        raise measure.MeasureError(f"no side {side}")
    return 1 if side == "up" else -1


def value_at(volts, currents, at):
    """Linear interpolation of currents at `at`; fails outside the sweep or on a sweep that does
    not rise strictly."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise measure.MeasureError("a sweep needs two equal vectors of two points or more")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise measure.MeasureError("sweep voltages do not rise")
    if not volts[0] <= at <= volts[-1]:
        raise measure.MeasureError(f"{at:.4f} V is outside the sweep ({volts[0]:.4f} to {volts[-1]:.4f} V)")
    for index in range(1, len(volts)):
        if at <= volts[index]:
            share = (at - volts[index - 1]) / (volts[index] - volts[index - 1])
            return currents[index - 1] + share * (currents[index] - currents[index - 1])
    return currents[-1]


def compliance(volts, currents, reference, side, share=SHARE):
    """Voltage nearest `reference`, on the side's rail side of it, where the current's magnitude
    first falls under `share` of its magnitude at `reference`. A sweep that never falls that far
    before its end fails."""
    step = direction(side)
    target = share * abs(value_at(volts, currents, reference))
    if not target > 0:
        raise measure.MeasureError(f"no {side} current at {reference:.4f} V")
    points = [(volt, abs(current)) for volt, current in zip(volts, currents) if step * (volt - reference) > 0]
    if step < 0:
        points.reverse()
    previous = (reference, target / share)
    for volt, current in points:
        if current < target:
            part = (previous[1] - target) / (previous[1] - current)
            return previous[0] + part * (volt - previous[0])
        previous = (volt, current)
    raise measure.MeasureError(f"{side} current stays within {share:g} of {target / share:.4e} A "
                               f"to the sweep's end beyond {reference:.4f} V")


def kicks(figures, widths_ns):
    """Peak move of vp away from its level in each pair, in V, towards the leading side's rail.
    The zero-width pair is left out."""
    found = {}
    for width in widths_ns:
        if width == 0:
            continue
        name = pump_charge.pair_name(width)
        names = [f"{name}_begin", f"{name}_top", f"{name}_bottom"]
        missing = [measured for measured in names if measured not in figures]
        if missing:
            raise measure.MeasureError("no figure " + " ".join(missing))
        begin, top, bottom = (figures[measured] for measured in names)
        if not (math.isfinite(top) and math.isfinite(bottom)) or top < bottom:
            raise measure.MeasureError(f"{name}: top {top} under bottom {bottom}")
        found[width] = top - begin if width > 0 else begin - bottom
    if not found:
        raise measure.MeasureError("no pair with a net width")
    return found


def worst(ratios):
    """Key and value of the smallest ratio of a non-empty dict."""
    if not ratios:
        raise measure.MeasureError("no ratios")
    if any(not math.isfinite(value) for value in ratios.values()):
        raise measure.MeasureError("a ratio is not finite")
    key = min(ratios, key=ratios.get)
    return key, ratios[key]


def fixture_name(side, code, level=None):
    name = f"{side}{code}"
    return name if level is None else f"{name}_v{round(level * 100)}"


def sweep_deck(includes, vdd, pump_ports, levels, held=None):
    """Every fixture's vp tied through its own ammeter to one swept node. Without `held`, one up and
    one down fixture at each code, read at `levels` (shares of vdd) for the down side's settled loop
    output; with it, one down fixture per (code, level) with that output pinned at `held`'s value."""
    title = "charge pump DC current against vp, " + ("loop output held" if held else "loop closed")
    lines = [title, includes.rstrip(), f"vdd vdd 0 {vdd}", model.bias_line(), ".option rshunt=1e12",
             f"vsweep sweep 0 {CENTRE * vdd:.5f}"]
    if held:
        fixtures = [(fixture_name("dn", code, level), "dn", code) for code, level in held]
    else:
        fixtures = [(fixture_name(side, code), side, code) for code in pump.CODES for side in ("up", "dn")]
    for name, side, code in fixtures:
        state = model.pump_state(pump_ports, int(side == "up"), int(side == "dn"), code)
        lines += model.pump_fixture(name, pump_ports, vdd, state, f"vp_{name}")
        lines.append(f"vm_{name} sweep vp_{name} 0")
    for (code, level), volts in (held or {}).items():
        lines.append(f"vhold_{fixture_name('dn', code, level)} xcp_{fixture_name('dn', code, level)}.{HELD_NODE} "
                     f"0 {volts:.6f}")

    control = [".control"]
    if not held:
        for level in levels:
            control += [f"alter vsweep dc = {level * vdd:.5f}", "op"]
            for code in pump.CODES:
                control += [f"let held = v(xcp_dn{code}.{HELD_NODE})",
                            f"echo {fixture_name('held_dn', code, level)} = $&held"]
    control.append(f"dc vsweep {-SWEEP_BEYOND_V:g} {vdd + SWEEP_BEYOND_V:.5f} {SWEEP_STEP_V:g}")
    vectors = [f"i(vm_{name})" for name, _, _ in fixtures]
    vectors += [f"v(xcp_{name}.{'nup' if side == 'up' else 'ndn'})" for name, side, _ in fixtures]
    control += [f"wrdata sweep.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", [name for name, _, _ in fixtures]


def read_sweep(path, names):
    """vp, the current magnitude of each fixture and its source or sink node, from a sweep deck's table."""
    volts, columns = measure.read_table(path, 2 * len(names))
    currents = {name: [abs(value) for value in column] for name, column in zip(names, columns)}
    nodes = {name: column for name, column in zip(names, columns[len(names):])}
    return volts, currents, nodes


def pair_deck(includes, vdd, pump_ports, code, level, reset_ns):
    """The pump bench's pulse-pair deck with vp's highest and lowest point in each pair's window."""
    deck = pump.charge_deck(includes, vdd, pump_ports, code, level, pump.WIDTHS_NS, reset_ns)
    order = pump.sequence()
    extra = []
    for index, width in enumerate(order):
        if index == 0:
            continue
        name = pump_charge.pair_name(width)
        begin = (pump.START_NS + index * pump.PERIOD_NS - pump.LEAD_NS) * 1e-9
        end = begin + pump.PERIOD_NS * 1e-9
        extra += [f"meas tran {name}_top max v(vp) from={begin:.6e} to={end:.6e}",
                  f"meas tran {name}_bottom min v(vp) from={begin:.6e} to={end:.6e}",
                  f"echo {name}_top = $&{name}_top", f"echo {name}_bottom = $&{name}_bottom"]
    if deck.count(".endc\n") != 1:
        raise spice.SpiceError("the pulse-pair deck has no single .endc")
    return deck.replace(".endc\n", "\n".join(extra) + "\n.endc\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reset-ns", type=float, default=pump.RESET_NS,
                        help="time both sides stay on after the trailing edge (the pump bench's own by default)")
    parser.add_argument("--held-levels", type=float, nargs="*", default=[],
                        help="more levels (shares of vdd) for the down side's held sweeps")
    args = parser.parse_args()
    if not args.reset_ns > 0:
        raise ValueError(f"reset pulse {args.reset_ns} ns")
    if any(not 0 < level < 1 for level in args.held_levels):
        raise ValueError(f"held levels {args.held_levels} must lie between 0 and 1")
    levels = sorted(set(pump.LEVELS) | set(args.held_levels))

    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    pump_ports = model.ports(env["SIGNOFF_NETLIST"], "charge_pump")
    print(f"note: schematic pump, filter and bias at {env['SIGNOFF_CORNER']}, "
          f"{os.environ.get('SIGNOFF_TEMP', 'corner')} C, {vdd} V, reset {args.reset_ns:g} ns")

    # closed loop, and the pulse pairs beside it
    deck, closed_names = sweep_deck(includes, vdd, pump_ports, levels)
    jobs = [(os.path.join(folder, "closed"), "closed", deck),
            (os.path.join(folder, "currents"), "currents", pump.current_deck(includes, vdd, pump_ports, pump.LEVELS))]
    cases = [(code, level) for code in pump.CODES for level in pump.LEVELS]
    for code, level in cases:
        name = f"pairs_c{code}_v{round(level * 100)}"
        jobs.append((os.path.join(folder, name), name, pair_deck(includes, vdd, pump_ports, code, level, args.reset_ns)))
    logs = spice.run_together(jobs)

    settled = spice.figures(logs[0])
    held = {}
    for code in pump.CODES:
        for level in levels:
            name = fixture_name("held_dn", code, level)
            if name not in settled:
                raise measure.MeasureError(f"no {name}")
            held[(code, level)] = settled[name]
    deck, held_names = sweep_deck(includes, vdd, pump_ports, levels, held)
    spice.run(os.path.join(folder, "held"), "held", deck)

    volts, closed, closed_nodes = read_sweep(os.path.join(folder, "closed", "sweep.txt"), closed_names)
    held_volts, held_currents, held_nodes = read_sweep(os.path.join(folder, "held", "sweep.txt"), held_names)

    # DC compliance against the window's centre, loop closed
    for code in pump.CODES:
        units = pump.OFFSET_UNITS + code
        for side in ("up", "dn"):
            name = fixture_name(side, code)
            edge = compliance(volts, closed[name], CENTRE * vdd, side)
            node = value_at(volts, closed_nodes[name], edge)
            print(f"comp_{side}{units}_v = {edge:.4f}")
            print(f"comp_{side}{units}_node_v = {node:.4f}")
            for level in pump.LEVELS:
                ratio = value_at(volts, closed[name], level * vdd) / value_at(volts, closed[name], CENTRE * vdd)
                print(f"dc_{side}{units}_v{round(level * 100)} = {ratio:.4f}")

    # the pulse pairs
    currents = spice.figures(logs[1])
    widths = pump_charge.pair_widths(pump.WIDTHS_NS)
    ratios = {}
    for (code, level), log in zip(cases, logs[2:]):
        index = pump.LEVELS.index(level)
        units = pump.OFFSET_UNITS + code
        names = [f"i_up{code}_{index}", f"i_dn{code}_{index}", f"c_idle{code}_{index}"]
        missing = [name for name in names if name not in currents]
        if missing:
            raise measure.MeasureError("no " + " ".join(missing))
        up, down, capacitance = (currents[name] for name in names)
        found = spice.figures(log)
        by_width = pump_charge.ratios(pump_charge.charges(found, widths, capacitance), up, -down)
        moved = kicks(found, widths)
        for width, ratio in sorted(by_width.items()):
            side = "up" if width > 0 else "dn"
            label = f"u{units}_v{round(level * 100)}_{side}{round(abs(width) * 1000)}ps"
            ratios[label] = ratio
            print(f"ratio_{label} = {ratio:.4f}")
            print(f"kick_{label}_mv = {moved[width] * 1e3:.1f}")
            # current at the kick's peak over that at the level, down side with its loop held
            peak = level * vdd + direction(side) * moved[width]
            if side == "dn":
                curve, sweep = held_currents[fixture_name("dn", code, level)], held_volts
            else:
                curve, sweep = closed[fixture_name("up", code)], volts
            kept = value_at(sweep, curve, peak) / value_at(sweep, curve, level * vdd)
            print(f"kept_{label} = {kept:.4f}")

    # compliance with the loop held where it settled, from each level towards the rail
    for code, level in held:
        name = fixture_name("dn", code, level)
        units = pump.OFFSET_UNITS + code
        edge = compliance(held_volts, held_currents[name], level * vdd, "dn")
        print(f"held_dn{units}_v{round(level * 100)}_v = {edge:.4f}")
        print(f"held_dn{units}_v{round(level * 100)}_node_v = {value_at(held_volts, held_nodes[name], edge):.4f}")
    for code in pump.CODES:
        units = pump.OFFSET_UNITS + code
        edge = compliance(volts, closed[fixture_name("up", code)], pump.WINDOW[1] * vdd, "up")
        print(f"held_up{units}_v{round(pump.WINDOW[1] * 100)}_v = {edge:.4f}")
        print(f"held_up{units}_v{round(pump.WINDOW[1] * 100)}_node_v = "
              f"{value_at(volts, closed_nodes[fixture_name('up', code)], edge):.4f}")

    for code in pump.CODES:
        for side in ("up", "dn"):
            prefix = f"u{pump.OFFSET_UNITS + code}_"
            own = {label: ratio for label, ratio in ratios.items()
                   if label.startswith(prefix) and label.split("_")[2].startswith(side)}
            label, low = worst(own)
            print(f"worst_{prefix}{side} = {low:.4f}")
            print(f"note: worst {side} pair at {pump.OFFSET_UNITS + code} units: {label}")

    label, low = worst(ratios)
    high = max(ratios.values())
    print(f"worst_pair = {low:.4f}")
    print(f"note: worst pair {label}")
    print(f"charge_ratio_min = {low:.4f}")
    print(f"charge_ratio_max = {high:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"compliance_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pump compliance failed: {error}", file=sys.stderr)
        sys.exit(1)
