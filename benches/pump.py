#!/usr/bin/env python3
"""Charge per pulse pair of the charge pump into the loop filter, against its DC current."""
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import measure  # noqa: E402
import model  # noqa: E402
import pump_charge  # noqa: E402
import spice  # noqa: E402

# comparator window ends and centre, as fractions of vdd
WINDOW = (0.3, 0.7)
LEVELS = (WINDOW[0], 0.5, WINDOW[1])

# gain codes at the DAC's ends, 6 and 37 units
CODES = (0, 31)
OFFSET_UNITS = 6

# pulse pairs, both sides on together for about the pfd's reset pulse at typical
WIDTHS_NS = (0.05, 0.2, 1.0)
PERIOD_NS = 12.0
START_NS = 4.0
LEAD_NS = 2.0
RESET_NS = 0.4
EDGE_S = 30e-12

# With the probe current integrated in the deck, steps of 20 to 200 ps give the same ratios within
# 0.001, but reltol 1e-4 moves the 50 ps ratios by up to 0.015. The shunt avoids the ladder's zero
# pivot at slow_1p14V_125C.
STEP = "200p"
OPTIONS = "reltol=1e-5 rshunt=1e12"

# the oscillator's control load on vctrl, 0.39 pf of cap_cmim
LOAD_SIDE = 16.08e-6

# The probe sits between the pump and the filter, and vp is still relaxing through r1 when a
# window ends, so the charge left on the pump's own vp capacitance is added from an ac run.
CAP_HZ = 10e6


def sequence(widths_ns=WIDTHS_NS):
    """Net widths in ns of the pairs in run order, up leading for a positive width, after a first
    zero-width pair that lets idle and the bias settle."""
    order = [0, 0]
    for width in widths_ns:
        order += [width, -width]
    return order


def drive(name, pulses, vdd, high):
    """One switch gate from a kit inverter, whose input is a PWL wave inverted at the source.

    pulses are (start, stop) in s; high is the gate level during a pulse, 1 or 0."""
    rest = vdd if high else 0.0
    points = [(0.0, rest)]
    for start, stop in pulses:
        points += [(start, rest), (start + EDGE_S, vdd - rest), (stop, vdd - rest), (stop + EDGE_S, rest)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return [f"v{name}s {name}s 0 pwl({text})", f"xi{name} {name} {name}s vdd 0 sg13g2_inv_4"]


def charge_deck(includes, vdd, pump_ports, code, level, widths_ns=WIDTHS_NS, reset_ns=RESET_NS):
    order = sequence(widths_ns)
    starts = [(START_NS + index * PERIOD_NS) * 1e-9 for index in range(len(order))]
    stop = starts[-1] + (PERIOD_NS - LEAD_NS) * 1e-9

    lines = [f"charge pump pulse pairs at {OFFSET_UNITS + code} units and {level} vdd", includes.rstrip(),
             f"vdd vdd 0 {vdd}", model.bias_line(), f".option {OPTIONS}"]

    # pulse pairs as the pfd makes them, the leading side first and both reset together
    ups, downs = [], []
    for start, width in zip(starts, order):
        reset = start + abs(width) * 1e-9 + reset_ns * 1e-9
        ups.append((start + max(0.0, -width) * 1e-9, reset))
        downs.append((start + max(0.0, width) * 1e-9, reset))
    lines += drive("up", ups, vdd, 1) + drive("upb", ups, vdd, 0)
    lines += drive("dn", downs, vdd, 1) + drive("dnb", downs, vdd, 0)
    for net in ("up", "upb", "dn", "dnb", "vp", "vctrl"):
        lines += model.wire_loads(net, net)

    # pump at the code, its own preset held off
    state = model.pump_state(pump_ports, 0, 0, code)
    nodes = []
    for port in pump_ports:
        if port in ("up", "upb", "dn", "dnb", "vbn", "vbp", "vdd", "vp"):
            nodes.append(port)
        elif port == "vss":
            nodes.append("0")
        else:
            nodes.append(f"{port}_set")
            lines.append(f"v{port}_set {port}_set 0 {vdd if state.get(port, 0) else 0}")
    lines.append(f"xcp {' '.join(nodes)} charge_pump")

    # filter and the oscillator's control load, current probe between pump and filter.
    # The operating point holds vp at the level, and c1 and vctrl follow through r1 and r3,
    # so no preset hold of three r1 c1 has to be simulated.
    # The probe current is integrated on a capacitor rather than by meas integ, so the charge follows
    # the simulator's own integration, which is backward Euler on the step after every pulse edge.
    # The trapezoid over the saved points missed that by up to 0.3 fC a pair and moved with the step.
    lines += ["vprobe vp vp_filter 0", "fsum 0 sum vprobe 1", f"csum sum 0 {pump_charge.INTEGRATOR_F:g}",
              "xlf vp_filter vctrl 0 loop_filter",
              f"xload vctrl 0 cap_cmim w={LOAD_SIDE:.4e} l={LOAD_SIDE:.4e} m=1",
              f".ic v(vp)={level * vdd:.5f} v(sum)=0"]

    control = [".control", f"tran {STEP} {stop:.6e}"]
    for index, (start, width) in enumerate(zip(starts, order)):
        if index == 0:
            continue
        name = pump_charge.pair_name(width)
        begin = start - LEAD_NS * 1e-9
        end = begin + PERIOD_NS * 1e-9
        figures = []
        for edge, at in (("begin", begin), ("end", end)):
            control += [f"meas tran {name}_sum_{edge} find v(sum) at={at:.6e}",
                        f"meas tran {name}_{edge} find v(vp) at={at:.6e}"]
            figures += [f"{name}_sum_{edge}", f"{name}_{edge}"]
        control += [f"echo {measured} = $&{measured}" for measured in figures]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def current_deck(includes, vdd, pump_ports, levels):
    lines = ["charge pump DC currents and idle vp capacitance at the window's levels", includes.rstrip(),
             f"vdd vdd 0 {vdd}", model.bias_line()]
    fixtures = []
    for code in CODES:
        for side, (up, down) in (("up", (1, 0)), ("dn", (0, 1))):
            name = f"{side}{code}"
            fixtures.append(name)
            lines += model.pump_fixture(name, pump_ports, vdd, model.pump_state(pump_ports, up, down, code),
                                        f"vp_{name}")
            lines.append(f"vvp_{name} vp_{name} 0 {0.5 * vdd}")
    for code in CODES:
        name = f"idle{code}"
        lines += model.pump_fixture(name, pump_ports, vdd, model.pump_state(pump_ports, 0, 0, code), f"vp_{name}")
        lines += model.wire_loads("vp", f"vp_{name}")
        lines.append(f"vvp_{name} vp_{name} 0 dc {0.5 * vdd} ac 1")
    lines.append(".option rshunt=1e12")
    control = [".control"]
    for index, level in enumerate(levels):
        control += [f"alter vvp_{name} dc = {level * vdd:.5f}" for name in fixtures]
        control += [f"alter vvp_idle{code} dc = {level * vdd:.5f}" for code in CODES]
        control.append("op")
        for name in fixtures:
            control += [f"let current = i(vvp_{name})", f"echo i_{name}_{index} = $&current"]
        control.append(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}")
        for code in CODES:
            control += [f"let cap = -imag(i(vvp_idle{code}))/(2*pi*{CAP_HZ:g})", f"echo c_idle{code}_{index} = $&cap"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def main():
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    includes = spice.includes(env)
    pump_ports = model.ports(env["SIGNOFF_NETLIST"], "charge_pump")
    print(f"note: schematic pump, filter and bias at {env['SIGNOFF_CORNER']}, "
          f"{os.environ.get('SIGNOFF_TEMP', 'corner')} C, {vdd} V")

    jobs = [(os.path.join(folder, "currents"), "currents", current_deck(includes, vdd, pump_ports, LEVELS))]
    cases = [(code, level) for code in CODES for level in LEVELS]
    for code, level in cases:
        name = f"charge_c{code}_v{round(level * 100)}"
        jobs.append((os.path.join(folder, name), name, charge_deck(includes, vdd, pump_ports, code, level)))
    logs = spice.run_together(jobs)

    currents = spice.figures(logs[0])
    widths = [0] + [sign * width for width in WIDTHS_NS for sign in (1, -1)]
    ratios, offsets = [], []
    for (code, level), log in zip(cases, logs[1:]):
        index = LEVELS.index(level)
        up = currents.get(f"i_up{code}_{index}")
        down = currents.get(f"i_dn{code}_{index}")
        if up is None or down is None:
            raise measure.MeasureError(f"no DC current at code {code}, level {level}")
        capacitance = currents.get(f"c_idle{code}_{index}")
        if capacitance is None:
            raise measure.MeasureError(f"no vp capacitance at code {code}, level {level}")
        found = spice.figures(log)
        charge = pump_charge.charges(found, widths, capacitance)
        by_width = pump_charge.ratios(charge, up, -down)
        label = f"u{OFFSET_UNITS + code}_v{round(level * 100)}"
        print(f"i_up_{label}_ua = {up * 1e6:.3f}")
        print(f"i_dn_{label}_ua = {-down * 1e6:.3f}")
        print(f"offset_{label}_fc = {charge[0] * 1e15:.4f}")
        print(f"vp_cap_{label}_ff = {capacitance * 1e15:.2f}")
        for width, ratio in sorted(by_width.items()):
            side = "up" if width > 0 else "dn"
            print(f"ratio_{label}_{side}{round(abs(width) * 1000)}ps = {ratio:.4f}")
        ratios += by_width.values()
        offsets.append(charge[0])

    low, high = pump_charge.extremes(ratios)
    print(f"charge_ratio_min = {low:.4f}")
    print(f"charge_ratio_max = {high:.4f}")
    worst = max(offsets, key=abs)
    print(f"offset_charge_fc = {worst * 1e15:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pump_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
