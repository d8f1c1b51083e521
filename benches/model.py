#!/usr/bin/env python3
"""Blocks fitted at one corner, the loop's crossover and margin in every band in use, and the
real-number model's closed-loop cases."""
import argparse
import concurrent.futures
import glob
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_settle  # noqa: E402
import bias_table  # noqa: E402
import fit  # noqa: E402
import gain_spread  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import pump_charge  # noqa: E402
import spice  # noqa: E402
import startup  # noqa: E402

ROOT = spice.ROOT
FIT_BANDS = (0, 21, 42, 63)
FIT_SHARES = (0.3, 0.4, 0.5, 0.6, 0.7)

# A step of vctrl kicks the varactors' gate-bias nets through the varactor channels, and they
# recover over 60 to more than 100 ns, so a grid that stepped vctrl every 14 ns read that tail and
# not the static tuning. Each grid deck holds its control voltage from the operating point and
# steps only the bank.
#
# The grid switches its bank bits in 0.5 ns, because at the 50 ps of the other oscillator decks
# the node behind a MIM capacitor's series resistance rang and a band step at fast_1p26V_m40C
# stopped on a timestep too small. At 0.3 vdd there the readings moved by 0.033 % at most.
GRID_EDGE_NS = 0.5

# The settled decks check the table in the band nearest 0.9 GHz, each held at one control voltage
# for 60 ns, which read the local gains within 1.5 % of a 200 ns hold at slow_1p14V_125C and
# fast_1p26V_m40C. The ring's frequency still creeps by 0.1 to 0.3 % over the first 200 ns after
# its start, nearly alike at every control voltage.
SETTLED_SHARES = (0.3, 0.5, 0.7)
SETTLED_NS = 60.0
SETTLED_SEGMENT_NS = 10.0
SETTLED_READ_NS = 10.0
TEMPERATURES = (-40, 25, 125)
TEMPERATURE_SEGMENTS = 2
TEMPERATURE_SEGMENT_NS = 10.0
TEMPERATURE_TARGET_HZ = 0.9e9
LOAD_WINDOW_NS = 6.0
TABLE_SHARES = (0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9)
DIVIDES = range(16, 21)
LOW_HZ, MIDDLE_HZ = 100.0, 1e6

# The second pair's pulse read the same as the third's to 1e-7 at slow_1p14V_125C, so the run
# stops once the second pair's pulse has ended. The reading starts halfway between the pairs, and
# the run holds 3 ns after the second pair, five times the slowest corner's reset pulse.
PFD_LEAD_NS = 2.0
PFD_PERIOD_NS = 20.0
PFD_TAIL_NS = 3.0
PFD_STOP_NS = PFD_LEAD_NS + PFD_PERIOD_NS + PFD_TAIL_NS
PFD_AFTER_NS = PFD_LEAD_NS + PFD_PERIOD_NS / 2

# pulse pairs near lock, at the window's ends and centre
CHARGE_SHARES = (0.3, 0.5, 0.7)
CHARGE_PAIRS_NS = (0.05, 0.2)
TEMPERATURE_ENDS = (-40, 125)

# The oscillator runs read only the ring's nodes and the control current, so the dividers and
# prescalers on the phases are cut to their input cells and KLU solves them, as in the tune bench.
OSCILLATOR_OPTIONS = "klu"

# The four div23_tspc input cells took as much CPU time as the ring itself. Cut to their clocked
# gates, the grid at typ_1p20V_25C read every frequency within 14 ppm and every control load within
# 0.03 % of the whole cells, in 52 CPU seconds against 90.
DIVIDER_CELL, DIVIDER_PIN = "div23_tspc", "fin"


def ports(netlist, cell):
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.I | re.M)
    if not match:
        raise spice.SpiceError(f"{cell} is not in {netlist}")
    return match.group(1).split()


def bias_line():
    """The bias cell with every output on the net of its own port name, as the top level wires it, and
    the filter's hold low, as in lock."""
    names = ports(os.environ["SIGNOFF_NETLIST"], "bias")
    return "xbias " + " ".join("0" if name in ("vss", "hold") else name for name in names) + " bias"


def wire_loads(net, node):
    """The estimated wire loads that the top level puts on one of its nets, moved to node."""
    with open(os.path.join(ROOT, "spice", "anitri.sp")) as handle:
        found = re.findall(rf"^(x\S+)\s+{net}\s+vss\s+cparasitic\s+(c=\S+)", handle.read(), re.I | re.M)
    return [f"{name}_{node} {node} 0 cparasitic {value}" for name, value in found]


def oscillator_loads(netlist):
    """The phases' input-cell loads with every divider input cell cut to its clocked gates."""
    cell_ports = ports(netlist, DIVIDER_CELL)
    pins = [cell_ports.index(name) for name in (DIVIDER_PIN, "vdd", "vss")]
    loads, cut = [], False
    for line in oscillator.input_loads(netlist):
        fields = line.split()
        if line[:1] in "xX" and fields[-1] == DIVIDER_CELL:
            if len(fields) != len(cell_ports) + 2:
                raise measure.MeasureError(f"{fields[0]} has {len(fields) - 2} nodes, {DIVIDER_CELL} has {len(cell_ports)}")
            loads.append(" ".join([fields[0]] + [fields[1 + pin] for pin in pins] + [f"{DIVIDER_CELL}_gates"]))
            cut = True
        else:
            loads.append(line)
    if cut:
        loads += oscillator.gate_replica(netlist, DIVIDER_CELL, DIVIDER_PIN, 1.0)
    return loads


# charge pump fixtures

def gain_bits(pump_ports):
    return sorted((port for port in pump_ports if re.fullmatch(r"g\d+", port)), key=lambda port: int(port[1:]))


def pump_fixture(name, pump_ports, vdd, state, vp):
    """One pump with its inputs at the levels of `state` (port to 0 or 1) and vp on node vp."""
    lines, nodes = [], []
    for port in pump_ports:
        if port in ("vbn", "vbp", "vdd"):
            nodes.append(port)
        elif port == "vss":
            nodes.append("0")
        elif port == "vp":
            nodes.append(vp)
        else:
            node = f"{port}_{name}"
            lines.append(f"v{port}_{name} {node} 0 {vdd if state.get(port, 0) else 0}")
            nodes.append(node)
    lines.append(f"xcp_{name} {' '.join(nodes)} charge_pump")
    return lines


def pump_state(pump_ports, up, down, code, preset=0, tap=1):
    state = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down, "preset": preset}
    for bit, port in enumerate(gain_bits(pump_ports)):
        state[port] = (code >> bit) & 1
    for bit in range(2):
        state[f"preset_tap{bit}"] = (tap >> bit) & 1
    return state


def pump_decks(includes, vdd, pump_ports):
    """Three decks, each with the bias cell and only the pumps that it reads: the DC currents at
    both ends of the code and at each level, the preset taps, and the capacitance on vp. Every
    operating point of this circuit ends in gmin stepping, so each pump left out of a deck saves
    its share of every operating point."""
    code_max = 2 ** len(gain_bits(pump_ports)) - 1
    middle = 0.5 * vdd

    def start(title):
        # a weak shunt on every node, because the ladder meets a zero pivot at slow_1p14V_125C before gmin stepping
        return [title, includes.rstrip(), f"vdd vdd 0 {vdd}", bias_line(), ".option rshunt=1e12"]

    lines = start("charge pump currents")
    fixtures = {"up0": (1, 0, 0), "upmax": (1, 0, code_max), "dn0": (0, 1, 0), "dnmax": (0, 1, code_max)}
    for name, (up, down, code) in fixtures.items():
        lines += pump_fixture(name, pump_ports, vdd, pump_state(pump_ports, up, down, code), f"vp_{name}")
        lines.append(f"vvp_{name} vp_{name} 0 {middle}")
    lines += [".control", "op"]
    for name in fixtures:
        lines += [f"let current = i(vvp_{name})", f"echo pump_{name} = $&current"]
    # mid-supply is the first operating point's
    for share in CHARGE_SHARES:
        if share == 0.5:
            continue
        lines += [f"alter vvp_{name} dc = {share * vdd:.5f}" for name in fixtures]
        lines.append("op")
        for name in fixtures:
            lines += [f"let current = i(vvp_{name})", f"echo pump_{name}_{round(share * 100)} = $&current"]
    decks = {"pump": "\n".join(lines + [".endc", ".end"]) + "\n"}

    lines = start("charge pump preset taps")
    lines += pump_fixture("preset", pump_ports, vdd, pump_state(pump_ports, 0, 0, 0, preset=1), "vp_preset")
    lines.append(".control")
    if "preset_tap0" in pump_ports:
        for tap in range(3):
            for bit in range(2):
                lines.append(f"alter vpreset_tap{bit}_preset dc = {vdd if (tap >> bit) & 1 else 0}")
            lines += ["op", "let level = v(vp_preset)", f"echo tap{tap} = $&level"]
    else:
        lines += ["op", "let level = v(vp_preset)", "echo tap1 = $&level"]
    decks["pump_taps"] = "\n".join(lines + [".endc", ".end"]) + "\n"

    lines = start("charge pump capacitance on vp")
    lines += pump_fixture("idle", pump_ports, vdd, pump_state(pump_ports, 0, 0, code_max // 2), "vp_idle")
    lines.append(f"vvp_idle vp_idle 0 dc {middle} ac 1")
    lines += wire_loads("vp", "vp_idle")
    lines += [".control", f"ac lin 1 {MIDDLE_HZ} {MIDDLE_HZ}",
              f"let cap = -imag(i(vvp_idle))/(2*pi*{MIDDLE_HZ})", "echo vp_cap = $&cap", ".endc", ".end"]
    decks["pump_load"] = "\n".join(lines) + "\n"
    return decks, code_max


def pump_read(log, code_max):
    found = spice.figures(log)
    names = ["pump_up0", "pump_upmax", "pump_dn0", "pump_dnmax", "tap1", "vp_cap"]
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError("pump run printed no " + " ".join(missing))
    up = fit.pump_units({0: found["pump_up0"], code_max: found["pump_upmax"]})
    down = fit.pump_units({0: -found["pump_dn0"], code_max: -found["pump_dnmax"]})
    result = {
        "unit_current": (up[0] + down[0]) / 2,
        "offset_units": (up[1] + down[1]) / 2,
        "mismatch_pct": 200 * (up[0] - down[0]) / (up[0] + down[0]),
        "code_max": code_max,
        "tap_centre": found["tap1"],
        "vp_cap": found["vp_cap"],
        "taps": "tap0" in found,
    }
    if result["taps"]:
        result["tap_low"], result["tap_high"] = found["tap0"], found["tap2"]
    direct = {}
    for share in CHARGE_SHARES:
        for code, label in ((0, "0"), (code_max, "max")):
            level = "" if share == 0.5 else f"_{round(share * 100)}"
            names = [f"pump_up{label}{level}", f"pump_dn{label}{level}"]
            missing = [name for name in names if name not in found]
            if missing:
                raise measure.MeasureError("pump run printed no " + " ".join(missing))
            direct[(code, share)] = (found[names[0]] - found[names[1]]) / 2
    result["direct"] = direct
    return result


# pulse pairs

def charge_name(code, share, celsius=None):
    name = f"charge_c{code}_v{round(share * 100)}"
    return name if celsius is None else name + "_" + temperature_label(celsius)


def charge_jobs(includes, vdd, folder, pump_ports, code_max, reset, celsius=None):
    """The pump bench's pulse-pair deck at both ends of the code and at each level, with both sides
    on for the fitted reset pulse, at the corner's temperature or at celsius."""
    import pump

    jobs = []
    for code in (0, code_max):
        for share in CHARGE_SHARES:
            name = charge_name(code, share, celsius)
            deck = pump.charge_deck(includes, vdd, pump_ports, code, share, CHARGE_PAIRS_NS, reset * 1e9)
            if celsius is not None:
                deck = at_temperature(deck, celsius)
            jobs.append((os.path.join(folder, name), name, deck))
    return jobs


def charge_currents(logs, values, vdd):
    """Effective current of each pulse-pair run, keyed by (code, vp in V). The pump's vp capacitance
    at mid-supply stands in at every level."""
    runs = [(code, share) for code in (0, values["code_max"]) for share in CHARGE_SHARES]
    if len(logs) != len(runs):
        raise measure.MeasureError(f"{len(logs)} pulse-pair logs for {len(runs)} runs")
    widths = pump_charge.pair_widths(CHARGE_PAIRS_NS)
    currents = {}
    for (code, share), log in zip(runs, logs):
        charge = pump_charge.charges(spice.figures(log), widths, values["vp_cap"])
        currents[(code, share * vdd)] = pump_charge.effective_current(charge)
    return currents


def charge_read(logs, values, vdd):
    """Charge fit of the pump from the pulse-pair runs, and each run's charge ratio against the DC
    current at its own vp."""
    currents = charge_currents(logs, values, vdd)
    ratios = {}
    for code, volts in currents:
        share = next(share for share in CHARGE_SHARES if share * vdd == volts)
        direct = values["direct"][(code, share)]
        if not direct > 0:
            raise measure.MeasureError(f"DC current {direct:.3e} A at code {code}, {share} vdd is not positive")
        ratios[(code, share)] = currents[(code, volts)] / direct
    return pump_charge.ChargeFit(currents), ratios


# window comparators

COMPARATOR_RISE_US = 20.0


def comparator_deck(includes, vdd, ramp=True):
    """The comparator's input capacitance by .ac, and with ramp its thresholds on a slow ramp up and down."""
    lines = ["window comparator thresholds and input capacitance", includes.rstrip(), f"vdd vdd 0 {vdd}", bias_line()]
    if ramp:
        rise = COMPARATOR_RISE_US
        lines += [
            f"vramp ramp 0 pwl(0 {0.1 * vdd} {rise}u {0.9 * vdd} {2 * rise}u {0.1 * vdd})",
            "xcmp ramp hi lo vbn vdd 0 window_comparator",
            "xsynchi hi_sync hi vdd 0 sg13g2_inv_1",
            "xsynclo lo_sync lo vdd 0 sg13g2_inv_1",
        ]
    lines += [f"vprobe probe 0 dc {0.5 * vdd} ac 1", "xprobe probe hi_probe lo_probe vbn vdd 0 window_comparator"]
    lines += wire_loads("vctrl", "probe")
    lines += [
        ".control",
        f"ac lin 1 {MIDDLE_HZ} {MIDDLE_HZ}",
        f"let cap = -imag(i(vprobe))/(2*pi*{MIDDLE_HZ})",
        "echo vctrl_cap = $&cap",
    ]
    if ramp:
        lines += [f"tran 10n {2 * COMPARATOR_RISE_US}u 0 20n", "wrdata comparator.dat v(ramp) v(hi) v(lo)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_load(log):
    found = spice.figures(log)
    if "vctrl_cap" not in found:
        raise measure.MeasureError("comparator run printed no vctrl_cap")
    return found["vctrl_cap"]


def comparator_read(folder, log, vdd):
    cap = comparator_load(log)
    time, (ramp, hi, lo) = measure.read_table(os.path.join(folder, "comparator.dat"), 3)
    turn = COMPARATOR_RISE_US * 1e-6
    high = fit.threshold(time, ramp, hi, vdd / 2, rising=True)
    low = fit.threshold(time, ramp, lo, vdd / 2, rising=True, after=turn)
    if not low < high:
        raise measure.MeasureError(f"comparator window {low:.3f} to {high:.3f} V is empty")
    return {"window_low": low, "window_high": high, "vctrl_cap": cap}


# loop filter

def filter_deck(includes):
    lines = [
        "loop filter admittance and transfer", includes.rstrip(),
        "xopen vpa vctrla 0 loop_filter", "iopen 0 vpa dc 0 ac 1", "rdc vpa 0 1e12",
        "xheld vpb vctrlb 0 loop_filter", "iheld 0 vpb dc 0 ac 1", "vheld vctrlb 0 dc 0.6",
        ".control",
    ]
    for index, hertz in enumerate((LOW_HZ, MIDDLE_HZ)):
        lines += [f"ac lin 1 {hertz} {hertz}", "let open = 1/v(vpa)", "let held = 1/v(vpb)",
                  "let transfer = v(vctrla)/v(vpa)"]
        for name in ("open", "held", "transfer"):
            lines += [f"let part = real({name})", f"echo {name}_re_{index} = $&part",
                      f"let part = imag({name})", f"echo {name}_im_{index} = $&part"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_read(log):
    found = spice.figures(log)
    points = []
    for index, hertz in enumerate((LOW_HZ, MIDDLE_HZ)):
        point = {"omega": 2 * math.pi * hertz}
        for name in ("open", "held", "transfer"):
            point[name] = fit.complex_pairs(found, name, 2)[index]
        points.append(point)
    return fit.filter_values(*points)


# phase detector

def pfd_deck(includes, vdd, pump_ports):
    lines = [
        "pfd reset pulse at zero phase error", includes.rstrip(),
        f"vdd vdd 0 {vdd}", bias_line(),
        f"vrefsrc refsrc 0 pulse({vdd} 0 {PFD_LEAD_NS:g}n 50p 50p {PFD_PERIOD_NS / 2:g}n {PFD_PERIOD_NS:g}n)",
        f"vfbsrc fbsrc 0 pulse({vdd} 0 {PFD_LEAD_NS:g}n 50p 50p {PFD_PERIOD_NS / 2:g}n {PFD_PERIOD_NS:g}n)",
        "xrefdrv ref refsrc vdd 0 sg13g2_inv_1",
        "xfbdrv fb fbsrc vdd 0 sg13g2_inv_1",
        "xpfd ref fb 0 up upb dn dnb narrow wide vdd 0 pfd",
    ]
    nodes = []
    for port in pump_ports:
        if port in ("up", "upb", "dn", "dnb", "vbn", "vbp", "vdd"):
            nodes.append(port)
        elif port == "vss":
            nodes.append("0")
        elif port == "vp":
            nodes.append("vp")
        else:
            nodes.append("0")

    lines += [f"xcp {' '.join(nodes)} charge_pump", f"vvp vp 0 {0.5 * vdd}",
              ".control", f"tran 5p {PFD_STOP_NS:g}n 0 10p", "wrdata pfd.dat v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_read(folder, vdd):
    time, (up, down) = measure.read_table(os.path.join(folder, "pfd.dat"), 2)
    after = PFD_AFTER_NS * 1e-9
    return (fit.pulse_width(time, up, vdd / 2, after) + fit.pulse_width(time, down, vdd / 2, after)) / 2


# oscillator

def grid_name(share):
    return f"oscillator_v{round(share * 100)}"


def slow_bank_edges(deck, bands, vdd):
    """The deck with its bank bits switched in GRID_EDGE_NS in place of oscillator.EDGE_NS."""
    begin = oscillator.starts(len(bands))
    lines = deck.split("\n")
    for bit in range(6):
        points, level = [], None
        for start, band in zip(begin, bands):
            new = vdd if (band >> bit) & 1 else 0.0
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points += [f"{start:.3f}n {level}", f"{start + GRID_EDGE_NS:.3f}n {new}"]
            level = new
        head = f"vb{bit} b{bit} 0 pwl("
        found = [index for index, line in enumerate(lines) if line.startswith(head)]
        if len(found) != 1:
            raise spice.SpiceError(f"the oscillator deck has {len(found)} sources of bank bit {bit}")
        lines[found[0]] = head + " ".join(points) + ")"
    return "\n".join(lines)


def grid_deck(includes, vdd, share, loads=None):
    bands = list(FIT_BANDS)
    deck = oscillator.deck(includes, vdd, bands, [share * vdd] * len(bands),
                           title=f"oscillator at {share:g} vdd in bands {' '.join(str(band) for band in bands)}",
                           options=OSCILLATOR_OPTIONS, loads=loads)
    return slow_bank_edges(deck, bands, vdd)


def grid_read(folder, vdd):
    """Frequency of each fit band at the deck's control voltage."""
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    return oscillator.ring_frequencies(time, columns[6:12], vdd / 2, len(FIT_BANDS))


def settled_name(share):
    return f"oscillator_settled_v{round(share * 100)}"


def settled_segments():
    """Segments of the hold, the first of oscillator.FIRST_NS and the rest of SETTLED_SEGMENT_NS."""
    return 1 + round((SETTLED_NS - oscillator.FIRST_NS) / SETTLED_SEGMENT_NS)


def settled_deck(includes, vdd, band, index, loads=None):
    """The band held at the index-th settled share from the operating point, then stepped up to the
    next share for the control load."""
    share = SETTLED_SHARES[index]
    controls = [share * vdd] * settled_segments()
    if index + 1 < len(SETTLED_SHARES):
        controls.append(SETTLED_SHARES[index + 1] * vdd)
    return oscillator.deck(includes, vdd, [band] * len(controls), controls, SETTLED_SEGMENT_NS,
                           title=f"oscillator held at {share:g} vdd in band {band}", options=OSCILLATOR_OPTIONS,
                           loads=loads)


def settled_read(folder, vdd, stepped):
    """Frequency over the hold's last SETTLED_READ_NS, and with stepped the charge that vctrl draws
    after the step that follows the hold."""
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    edges = sorted(edge for node in columns[6:12] for edge in measure.crossings(time, node, vdd / 2, rising=True))
    inside = [edge for edge in edges if (SETTLED_NS - SETTLED_READ_NS) * 1e-9 <= edge < SETTLED_NS * 1e-9]
    if len(inside) < 5:
        raise measure.MeasureError(f"{len(inside)} ring edges before {SETTLED_NS:g} ns in the settled run")
    hertz = 3.0 * measure.frequency(inside) / 6
    if not stepped:
        return hertz, None
    step = oscillator.starts(settled_segments() + 1, SETTLED_SEGMENT_NS)[-1]
    return hertz, control_charge(time, columns[5], step)


def control_charge(time, current, step_ns):
    """Charge that vctrl draws in the first LOAD_WINDOW_NS after a step at step_ns, in coulombs."""
    start = step_ns * 1e-9
    stop = start + LOAD_WINDOW_NS * 1e-9
    return -measure.mean_power(time, current, 1.0, start, stop) * (stop - start)


def at_temperature(deck, celsius):
    if ".control\n" not in deck:
        raise spice.SpiceError("a deck run at another temperature needs a .control block")
    return deck.replace(".control\n", f".control\noption temp={celsius}\n", 1)


def temperature_label(celsius):
    return f"{celsius:g}c".replace("-", "m")


def temperature_deck(includes, vdd, band, celsius, loads=None):
    deck = oscillator.deck(includes, vdd, [band] * TEMPERATURE_SEGMENTS, [0.5 * vdd] * TEMPERATURE_SEGMENTS,
                           TEMPERATURE_SEGMENT_NS, title=f"oscillator at {celsius} C", options=OSCILLATOR_OPTIONS,
                           loads=loads)
    return at_temperature(deck, celsius)


def temperature_name(celsius):
    return "oscillator_" + temperature_label(celsius)


def temperature_read(folder, vdd):
    time, columns = measure.read_table(os.path.join(folder, "oscillator.dat"), oscillator.COLUMNS)
    found = oscillator.ring_frequencies(time, columns[6:12], vdd / 2, TEMPERATURE_SEGMENTS, TEMPERATURE_SEGMENT_NS)
    return found[-1]


# loop

def nearest_band(bank, hertz, vdd):
    return min(range(fit.BANDS), key=lambda band: abs(bank.frequency(band, 0.5 * vdd) - hertz))


def tracked_code(code, band, moved, base, code_max, offset=loop_gain.SEQUENCER_OFFSET):
    """The pump code after the drift tracker has stepped the bank by moved bands from band: the
    units follow the total capacitance, base + band in bank steps, and round to the nearest unit."""
    if not base > 0:
        raise measure.MeasureError(f"base capacitance {base} is not positive")
    units = round((code + offset) * (base + band + moved) / (base + band))
    return min(max(units - offset, 0), code_max)


def loop_figures(calibrated, running, values, vdd, current, variants=("counted",), base=None):
    """Crossover and margin of every (N, band) pair in use, at each fit voltage, with the code that
    the counts in the calibrated bank give and the gain of the running bank. current(code, vp) is
    the pump's current. At another temperature the drift tracker holds the target, so each band
    moves by as many bands as the centre does, and with base (the bank's base capacitance) given
    the code follows the band as the tracker moves it. Each case is (hertz, margin, N, band, share,
    code, saturated, variant)."""
    delay = 0.5 / loop_gain.REFERENCE_HZ
    cases, codes = [], {}
    for divide in DIVIDES:
        target = divide * loop_gain.REFERENCE_HZ
        centre = nearest_band(calibrated, target, vdd)
        moved = nearest_band(running, target, vdd) - centre
        for band in (centre - 1, centre, centre + 1):
            if not (0 <= band < fit.BANDS and 0 <= band + moved < fit.BANDS):
                continue
            low_hz = calibrated.frequency(band, values["tap_low"])
            high_hz = calibrated.frequency(band, values["tap_high"])
            found = gain_spread.counted_codes(low_hz, high_hz, divide, values["code_max"])
            low_count, high_count = found["counted"][2:]
            if band == centre and not loop_gain.brackets(low_count, high_count, divide):
                raise measure.MeasureError(f"N = {divide}: band {band} counts {low_count} and {high_count} "
                                           f"do not bracket {loop_gain.GAIN_WINDOW_CYCLES * divide}, so calibration fails")
            if band == centre:
                codes[divide] = (band, found["counted"][0], found["counted"][1], low_count, high_count)
            for variant in variants:
                code, saturated = found[variant][:2]
                if base is not None and moved:
                    code = tracked_code(code, band, moved, base, values["code_max"])
                for share in FIT_SHARES:
                    gain = running.gain(band + moved, share * vdd)
                    hertz, margin = loop_gain.crossover(current(code, share * vdd), values, gain, divide, delay)
                    cases.append((hertz, margin, divide, band + moved, share, code, saturated, variant))
    return cases, codes


def spread_cases(bank, values, vdd, celsius):
    """Families of loop cases: the pump at its DC current, at the charge ratio that the sequencer's
    constant takes and at its charge per pulse, the count error, and each end of the temperature
    range after calibration at the other, with the pump's charge fit at that end."""
    def direct(code, volts):
        return (code + values["offset_units"]) * values["unit_current"]

    def intended(code, volts):
        return loop_gain.CHARGE_RATIO * direct(code, volts)

    charge = values["charge"].current
    families = {"dc": loop_figures(bank, bank, values, vdd, direct)[0],
                "target": loop_figures(bank, bank, values, vdd, intended)[0]}
    families["charge"], codes = loop_figures(bank, bank, values, vdd, charge)
    families["count_error"] = loop_figures(bank, bank, values, vdd, charge, ("low_gain", "high_gain"))[0]
    factor = temperature_factor(values, celsius)
    for start, end in ((TEMPERATURE_ENDS[1], TEMPERATURE_ENDS[0]), (TEMPERATURE_ENDS[0], TEMPERATURE_ENDS[1])):
        calibrated = gain_spread.ScaledBank(bank, temperature_factor(values, start) / factor)
        running = gain_spread.ScaledBank(bank, temperature_factor(values, end) / factor)
        families["at_" + temperature_label(end)] = loop_figures(
            calibrated, running, values, vdd, values["charge_ends"][end].current, ("counted", "low_gain", "high_gain"),
            calibrated.bank.base_capacitance(values["tap_centre"]))[0]
    return families, codes


def centring_lines(families, values, vdd):
    """The pump's charge ratio in the cases as counted, and their crossover over that of the same
    case with the pump at the constant's ratio."""
    ratios = [values["charge"].current(case[5], case[4] * vdd)
              / ((case[5] + values["offset_units"]) * values["unit_current"]) for case in families["charge"]]
    intended = {case[2:6]: case[0] for case in families["target"]}
    shifts = [100 * (case[0] / intended[case[2:6]] - 1) for case in families["charge"]]
    return [f"charge_ratio_in_use_min = {min(ratios):.4f}",
            f"charge_ratio_in_use_mean = {sum(ratios) / len(ratios):.4f}",
            f"charge_ratio_in_use_max = {max(ratios):.4f}",
            f"crossover_from_target_min_pct = {min(shifts):.3f}",
            f"crossover_from_target_mean_pct = {sum(shifts) / len(shifts):.3f}",
            f"crossover_from_target_max_pct = {max(shifts):.3f}"]


def temperature_factor(values, celsius):
    return fit.temperature_scale(values["temp_coefficient"], values["temp_coefficient2"], celsius)


UNJUDGED = ("dc", "target")


def spread_lines(families):
    """Notes and figures of each family, then the rows' figures: the worst over every family but
    the two ideal pumps'."""
    lines = []
    for name, cases in families.items():
        slowest, fastest, narrowest = gain_spread.extremes(cases)
        for label, case in (("lowest", slowest), ("highest", fastest), ("least margin", narrowest)):
            hertz, margin, divide, band, share, code, saturated, variant = case
            lines.append(f"note: {name} {label}: {hertz / 1e6:.3f} MHz, {margin:.2f} deg at N = {divide}, band {band}, "
                         f"vctrl {share:.1f} vdd, pump code {code} ({variant.replace('_', ' ')}"
                         f"{', saturated' if saturated else ''})")
        lines.append(f"crossover_low_{name}_mhz = {slowest[0] / 1e6:.4f}")
        lines.append(f"crossover_high_{name}_mhz = {fastest[0] / 1e6:.4f}")
        lines.append(f"margin_{name}_deg = {narrowest[1]:.3f}")
    judged = [case for name, cases in families.items() if name not in UNJUDGED for case in cases]
    slowest, fastest, narrowest = gain_spread.extremes(judged)
    lines.append(f"bandwidth_mhz = {slowest[0] / 1e6:.4f}")
    lines.append(f"bandwidth_mhz = {fastest[0] / 1e6:.4f}")
    lines.append(f"phase_margin_deg = {narrowest[1]:.3f}")
    return lines


# model runs

LOCK_CASES = ("lock", "band_edge")
LOCK_DIVIDES = (16, 20)
COUNTER_PHASES = range(8)

# The filter is solved exactly between steps, and at fast the lock and drift cases gave the same
# lock times, bands, codes and drift figures at 1 ns as at 0.25 ns in half the CPU time.
MODEL_TIME_STEP = 1e-9


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def case_figures(bench, simulate, case, parameters, plusargs, failed, log=None):
    try:
        return bench.run(case, parameters, plusargs, log_name=log)
    except simulate.CheckFailure as failure:
        # the case ran, so its figures stand and the rows judge them
        print(f"note: model case {case} {plusargs}: {failure}", file=sys.stderr)
        failed.append(case)
        return failure.figures
    except simulate.SimulationError as error:
        raise spice.SpiceError(f"model case {case} {plusargs}: {error}") from error


def model_runs(parameters, folder):
    """Lock at N = 16 and 20 over the counter phase, and the temperature ramp, on the fitted set."""
    runner = os.path.join(ROOT, "model", "simulate.py")
    if not os.path.exists(runner):
        print("note: no model runner (model/simulate.py), so lock_us and the drift figures are not run",
              file=sys.stderr)
        return
    simulate = load("simulate", runner)
    bench = simulate.LoopBench(os.path.join(folder, "loop_model"))
    try:
        bench.compile(parameters)
    except simulate.SimulationError as error:
        raise spice.SpiceError(f"model testbench: {error}") from error

    # cases side by side on one compiled testbench, each with its own log, the long ramp first
    runs = [("drift", {"time_step": MODEL_TIME_STEP}, "drift.log")]
    runs += [(case, {"divide": divide, "start_phase": phase, "time_step": MODEL_TIME_STEP},
              f"{case}_n{divide}_phase{phase}.log")
             for case in LOCK_CASES for divide in LOCK_DIVIDES for phase in COUNTER_PHASES]
    try:
        table = simulate.bias_table(parameters)
    except simulate.SimulationError as error:
        raise spice.SpiceError(f"model testbench: {error}") from error
    powered = [("power_up", {"divide": divide, "time_step": MODEL_TIME_STEP, **table}, f"power_up_n{divide}.log")
               for divide in LOCK_DIVIDES]
    failed, missed = [], []
    workers = max(1, min(len(runs), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(case_figures, bench, simulate, case, parameters, plusargs, failed, log)
                   for case, plusargs, log in runs]
        starts = [pool.submit(case_figures, bench, simulate, case, parameters, plusargs, missed, log)
                  for case, plusargs, log in powered]
    results = [future.result() for future in pending]

    # the power-up figures go first, because a set of lock cases with no lock stops the bench
    for line in power_up_lines(powered, [future.result() for future in starts]):
        print(line)
    for line in case_lines(runs[1:], results[1:], results[0]):
        print(line)
    print(f"model_case_failures = {len(failed)}")


def power_up_lines(runs, results):
    """Notes of the power-up cases, the slowest lock (a case that did not lock gives its time-out) and
    the count of cases that ended in cal_fail."""
    lines, worst, failing = [], None, 0
    for (_, plusargs, _), figures in zip(runs, results):
        missing = [name for name in ("lock_us", "cal_fail", "band", "code") if name not in figures]
        if missing:
            raise spice.SpiceError(f"model case power_up {plusargs} printed no {', '.join(missing)}")
        lines.append(f"note: power-up at N = {plusargs['divide']}: lock {figures['lock_us']:.4f} us, "
                     f"band {figures['band']:g}, code {figures['code']:g}, cal_fail {figures['cal_fail']:g}")
        worst = figures["lock_us"] if worst is None else max(worst, figures["lock_us"])
        failing += figures["cal_fail"] != 0
    if worst is None:
        raise spice.SpiceError("no power-up case ran")
    lines.append(f"powerup_lock_us = {worst:.4f}")
    lines.append(f"powerup_cal_fail = {failing}")
    return lines


def case_lines(runs, results, drift):
    """Notes and figures of the lock, band_edge and drift runs, in the order run. A band_edge run that
    found no band edge inside the temperature range has nothing to lock and is counted apart."""
    worst, unfound = None, []
    for (case, plusargs, _), figures in zip(runs, results):
        if case == "band_edge" and "edge_found" not in figures:
            raise spice.SpiceError(f"model case {case} {plusargs} printed no edge_found")
        if case == "band_edge" and not figures["edge_found"]:
            unfound.append(plusargs)
            continue
        if "lock_us" not in figures:
            raise spice.SpiceError(f"model case {case} {plusargs} printed no lock_us")
        if worst is None or figures["lock_us"] > worst[0]:
            worst = (figures["lock_us"], case, plusargs["divide"], plusargs["start_phase"])
    if worst is None:
        raise spice.SpiceError("no model case locked")

    lines = []
    for divide in sorted({plusargs["divide"] for plusargs in unfound}):
        count = sum(1 for plusargs in unfound if plusargs["divide"] == divide)
        lines.append(f"note: band_edge at N = {divide}: no temperature from -40 to 125 C puts the target "
                     f"halfway between two bands, so {count} runs had no band edge to lock on")
    lines.append(f"band_edge_without_edge = {len(unfound)}")
    lines.append(f"note: slowest lock in case {worst[1]} at N = {worst[2]}, counter phase {worst[3]}")
    lines.append(f"lock_us = {worst[0]:.4f}")

    for name in ("drift_slips", "drift_lost", "drift_recover_us", "drift_band_steps"):
        if name not in drift:
            raise spice.SpiceError(f"model case drift printed no {name}")
        lines.append(f"{name} = {drift[name]:.6g}")
    return lines


def noise_loop(bank, values, codes, vdd):
    """The locked loop at 1.0 GHz (N = 20) with its calibrated code, as the noise budget takes it.

    No fitted frequency is passed, so the budget steps its kicks from the period of its own
    reference run. The fitted frequency lay 0.20 to 0.43 % from that run's, beyond the 0.2 % within
    which planned kicks cover the cycle, and a plan that misses is run twice."""
    band, code = codes[20][0], codes[20][1]
    return {"icp": values["charge"].current(code, 0.5 * vdd),
            "r1": values["r1"], "c1": values["c1"], "c2": values["c2"], "r3": values["r3"], "c3": values["c3"],
            "kvco": bank.gain(band, 0.5 * vdd), "divide": 20, "reference": loop_gain.REFERENCE_HZ,
            "band": band, "vctrl": 0.5 * vdd}


def noise_estimate(includes, vdd, folder, loop):
    """The noise budget's figures as lines to print, or none when the budget is missing."""
    path = os.path.join(ROOT, "model", "noise_budget.py")
    if not os.path.exists(path):
        print("note: no noise budget (model/noise_budget.py), so jitter_ps is not estimated", file=sys.stderr)
        return []
    module = load("noise_budget", path)
    try:
        result = module.estimate(includes, vdd, os.path.join(folder, "noise"), loop)
    except module.NoiseError as error:
        raise measure.MeasureError(f"noise budget: {error}") from error
    lines = [f"jitter_{name}_ps = {share:.4f}" for name, share in result["sources_ps"].items()]
    lines.append(f"ring_fom_db = {result['fom_db']:.2f}")
    lines.append(f"jitter_ps = {result['jitter_ps']:.4f}")
    return lines


# parameter set

def write_parameters(folder, table, values, vdd, celsius, first_line):
    """The model's parameter set, with the pump at its charge per pulse at mid-supply."""
    values = dict(values)
    values["unit_current"], values["offset_units"] = values["charge"].terms(0.5 * vdd)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "osc_table.txt"), "w") as handle:
        handle.write(first_line + "\n" + table)
    names = ["window_low", "window_high", "tap_low", "tap_centre", "tap_high", "unit_current", "offset_units",
             "r1", "c1", "c2", "r3", "c3", "reset_delay", "temp_coefficient", "temp_coefficient2",
             "base_capacitance"]
    lines = [first_line, f"+vdd={vdd:.6g}"]
    lines += [f"+{name}={values[name]:.6e}" for name in names]
    lines += [f"+temperature={celsius:g}", "+temperature_ramp=0"]
    path = os.path.join(folder, "plusargs.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# tail bias after power-up

def bias_decks(includes, vdd):
    """The settle bench's two decks: the bias cell with the tails' gates from the supply ramp, run on
    past the hold's fall for the filter's decay, and the oscillator's gain on its tail bias."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    stop_us = bias_settle.RELEASE_US + bias_table.AFTER_RELEASE_US
    return {"settle": bias_settle.deck(includes, vdd, startup.tail_lines(netlist), stop_us=stop_us),
            "tail_gain": startup.gain_deck(includes, vdd, startup.oscillator_cut(netlist))}


def bias_read(folders, logs):
    """The settle run's vectors, the operating point of vbn_ring and the ring's gain on it."""
    time, (vbn_ring, hold) = measure.read_table(os.path.join(folders["settle"], "settle.dat"), 2)
    gain = startup.gain_figures(*measure.read_table(os.path.join(folders["tail_gain"], "gain.dat"),
                                                    len(startup.GAIN_PROBES)))
    return {"time": time, "vbn_ring": vbn_ring, "hold": hold,
            "operating": bias_settle.operating_point(logs["settle"]), "gain_per_v": gain["gain_per_v"]}


def bias_lines(path, bias, vdd, source):
    """Writes the tail bias table and returns its figures as lines."""
    found = bias_table.write(path, bias["time"], bias["vbn_ring"], bias["hold"], bias["operating"],
                             bias["gain_per_v"], vdd, source)
    lines = [f"tail_gain_pct_per_mv = {0.1 * bias['gain_per_v']:.5g}"]
    lines += [f"{name} = {value:.5g}" for name, value in found.items()]
    return lines


def fit_blocks(includes, vdd, folder, pump_ports):
    """Every block run that needs nothing from another, side by side, each in its own folder."""
    decks, code_max = pump_decks(includes, vdd, pump_ports)
    loads = oscillator_loads(os.environ["SIGNOFF_NETLIST"])
    for share in FIT_SHARES:
        decks[grid_name(share)] = grid_deck(includes, vdd, share, loads)
    decks.update({"comparator": comparator_deck(includes, vdd), "filter": filter_deck(includes),
                  "pfd": pfd_deck(includes, vdd, pump_ports)})
    decks.update(bias_decks(includes, vdd))
    folders = {name: os.path.join(folder, name) for name in decks}
    logs = dict(zip(decks, spice.run_together([(folders[name], name, deck) for name, deck in decks.items()])))

    values = pump_read("\n".join(logs[name] for name in ("pump", "pump_taps", "pump_load")), code_max)
    values.update(comparator_read(folders["comparator"], logs["comparator"], vdd))
    if not values["taps"]:
        # a pump without tap inputs presets the centre alone, so the window's ends stand in for its other taps
        print("note: the pump has no preset tap inputs; the comparator thresholds stand in for the low and "
              "high taps", file=sys.stderr)
        values["tap_low"], values["tap_high"] = values["window_low"], values["window_high"]
    own = filter_read(logs["filter"])
    values.update(own)
    values["reset_delay"] = pfd_read(folders["pfd"], vdd)
    values["tail_bias"] = bias_read(folders, logs)

    columns = [grid_read(folders[grid_name(share)], vdd) for share in FIT_SHARES]
    grid = [list(row) for row in zip(*columns)]
    bank = fit.Bank(list(FIT_BANDS), [share * vdd for share in FIT_SHARES], grid)
    values["c2"] = own["c2"] + values["vp_cap"]
    return values, own, bank, grid


def fit_after_grid(includes, vdd, folder, pump_ports, values, bank, celsius):
    """The runs that need the grid or the PFD side by side, the longest first: the settled runs and the
    temperature runs in the band nearest 0.9 GHz, and the pulse pairs at the corner and at each end
    of the temperature range that is not the corner's own. Returns the band, the temperature
    readings, the settled readings and the table at 25 C."""
    probe = nearest_band(bank, TEMPERATURE_TARGET_HZ, vdd)
    loads = oscillator_loads(os.environ["SIGNOFF_NETLIST"])
    jobs = [(os.path.join(folder, settled_name(share)), settled_name(share), settled_deck(includes, vdd, probe, index, loads))
            for index, share in enumerate(SETTLED_SHARES)]
    jobs += [(os.path.join(folder, temperature_name(temperature)), temperature_name(temperature),
              temperature_deck(includes, vdd, probe, temperature, loads)) for temperature in TEMPERATURES]
    count = len(jobs)
    ends = [end for end in TEMPERATURE_ENDS if end != celsius]
    charges = [charge_jobs(includes, vdd, folder, pump_ports, values["code_max"], values["reset_delay"])]
    charges += [charge_jobs(includes, vdd, folder, pump_ports, values["code_max"], values["reset_delay"], end)
                for end in ends]
    logs = spice.run_together(jobs + [job for group in charges for job in group])

    found = [settled_read(job[0], vdd, index + 1 < len(SETTLED_SHARES))
             for index, job in enumerate(jobs[:len(SETTLED_SHARES)])]
    settled = [hertz for hertz, _ in found]
    span = (SETTLED_SHARES[-1] - SETTLED_SHARES[0]) * vdd
    values["vctrl_load"] = sum(charge for _, charge in found[:-1]) / span
    values["c3"] = values["c3"] + values["vctrl_load"] + values["vctrl_cap"]
    readings = [(temperature, temperature_read(job[0], vdd))
                for temperature, job in zip(TEMPERATURES, jobs[len(SETTLED_SHARES):])]
    values["temp_coefficient"], values["temp_coefficient2"] = fit.temperature_coefficients(readings)

    logs = logs[count:]
    size = len(charges[0])
    values["charge"], values["charge_ratios"] = charge_read(logs[:size], values, vdd)
    values["charge_ends"] = {end: values["charge"] for end in TEMPERATURE_ENDS if end not in ends}
    for index, end in enumerate(ends):
        group = logs[size * (index + 1):size * (index + 2)]
        values["charge_ends"][end] = pump_charge.ChargeFit(charge_currents(group, values, vdd))

    scale = fit.temperature_scale(values["temp_coefficient"], values["temp_coefficient2"], celsius)
    table = fit.table_text(bank, [share * vdd for share in TABLE_SHARES], scale)
    return probe, readings, settled, table


def settled_lines(bank, probe, settled, vdd):
    """The settled run against the table in its band: frequencies and local gains at each voltage,
    and the largest departures."""
    volts = [share * vdd for share in SETTLED_SHARES]
    table = [bank.frequency(probe, value) for value in volts]
    ours, theirs, errors = fit.gain_errors(volts, table, settled)
    lines = []
    for share, hertz, mine, other in zip(SETTLED_SHARES, settled, ours, theirs):
        label = round(share * 100)
        lines += [f"settled_v{label}_ghz = {hertz / 1e9:.5f}",
                  f"settled_gain_v{label}_mhz_per_v = {other / 1e6:.2f}",
                  f"table_gain_v{label}_mhz_per_v = {mine / 1e6:.2f}"]
    worst = max(abs(mine / other - 1) for mine, other in zip(table, settled))
    lines.append(f"table_frequency_error_pct = {100 * worst:.4f}")
    lines.append(f"table_gain_error_pct = {max(abs(error) for error in errors):.3f}")
    return lines


def report(values, own, bank, grid, probe, readings, settled, vdd):
    lines = [
        f"unit_current_ua = {values['unit_current'] * 1e6:.4f}",
        f"offset_units = {values['offset_units']:.3f}",
        f"pump_mismatch_pct = {values['mismatch_pct']:.3f}",
        f"unit_times_r1_ratio = {values['unit_current'] * own['r1'] / vdd:.5f}",
        f"tap_low_v = {values['tap_low']:.4f}",
        f"tap_centre_v = {values['tap_centre']:.4f}",
        f"tap_high_v = {values['tap_high']:.4f}",
        f"window_low_v = {values['window_low']:.4f}",
        f"window_high_v = {values['window_high']:.4f}",
        f"r1_kohm = {own['r1'] * 1e-3:.4f}",
        f"c1_pf = {own['c1'] * 1e12:.4f}",
        f"c2_pf = {own['c2'] * 1e12:.4f}",
        f"r3_kohm = {own['r3'] * 1e-3:.4f}",
        f"c3_pf = {own['c3'] * 1e12:.4f}",
        f"vp_load_pf = {values['vp_cap'] * 1e12:.4f}",
        f"vctrl_load_pf = {values['vctrl_load'] * 1e12:.4f}",
        f"comparator_load_pf = {values['vctrl_cap'] * 1e12:.4f}",
        f"reset_delay_ps = {values['reset_delay'] * 1e12:.2f}",
        f"charge_unit_current_ua = {values['charge'].terms(0.5 * vdd)[0] * 1e6:.4f}",
        f"charge_offset_units = {values['charge'].terms(0.5 * vdd)[1]:.3f}",
        f"bank_fit_error_pct = {bank.residual * 100:.4f}",
    ]
    for band, row in zip(FIT_BANDS, grid):
        lines.append(f"fmid_band{band:02d}_ghz = {row[len(row) // 2] / 1e9:.5f}")
    lines.append(f"temperature_band = {probe}")
    lines += settled_lines(bank, probe, settled, vdd)
    for celsius, hertz in readings:
        lines.append(f"ftemp_{temperature_label(celsius)}_ghz = {hertz / 1e9:.5f}")
    lines.append(f"temp_coefficient_ppm = {values['temp_coefficient'] * 1e6:.3f}")
    lines.append(f"temp_coefficient2_ppm = {values['temp_coefficient2'] * 1e6:.5f}")
    for (code, share), ratio in sorted(values["charge_ratios"].items()):
        lines.append(f"fit_charge_ratio_c{code}_v{round(share * 100)} = {ratio:.4f}")
    lines.append(f"fit_charge_ratio_min = {min(values['charge_ratios'].values()):.4f}")
    lines.append(f"fit_charge_ratio_max = {max(values['charge_ratios'].values()):.4f}")
    for end, charge in sorted(values["charge_ends"].items()):
        unit, offset = charge.terms(0.5 * vdd)
        lines.append(f"charge_unit_current_{temperature_label(end)}_ua = {unit * 1e6:.4f}")
        lines.append(f"charge_offset_units_{temperature_label(end)} = {offset:.3f}")
    print("\n".join(lines))


def main(target=None):
    env = spice.environment()
    env["SIGNOFF_TEMP"] = os.environ.get("SIGNOFF_TEMP", "25")
    vdd = float(env["SIGNOFF_VDD"])
    celsius = float(env["SIGNOFF_TEMP"])
    corner = env["SIGNOFF_CORNER"]
    folder = env["SIGNOFF_DIR"]
    print(f"note: every figure comes from the model fitted to schematic blocks at {corner}")

    # Made once, because spice.includes rewrites standard_cells.spice, which the runs side by side read.
    includes = spice.includes(env)
    pump_ports = ports(env["SIGNOFF_NETLIST"], "charge_pump")
    values, own, bank, grid = fit_blocks(includes, vdd, folder, pump_ports)
    probe, readings, settled, table = fit_after_grid(includes, vdd, folder, pump_ports, values, bank, celsius)
    codes = loop_figures(bank, bank, values, vdd, values["charge"].current)[1]

    # noise budget beside the model cases
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        noise = None
        if not target:
            noise = side.submit(noise_estimate, includes, vdd, folder, noise_loop(bank, values, codes, vdd))
        report(values, own, bank, grid, probe, readings, settled, vdd)
        families, codes = spread_cases(bank, values, vdd, celsius)

        for divide, (band, code, saturated, low_count, high_count) in sorted(codes.items()):
            print(f"band_n{divide} = {band}")
            print(f"counts_n{divide} = {high_count - low_count}")
        print(f"pump_code_n16 = {codes[16][1]}")
        print(f"pump_code_n20 = {codes[20][1]}")
        for line in spread_lines(families) + centring_lines(families, values, vdd):
            print(line)

        parameters = target or os.path.join(folder, "params")
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
        # the logic's BASE_CAPACITANCE, read by the model testbench from this set
        values["base_capacitance"] = bank.base_capacitance(values["tap_centre"])
        print(f"base_capacitance = {values['base_capacitance']:.4f}")
        how = "--write-params" if target else "in the model bench"
        where = f"{corner} ({celsius:g} C, {vdd:g} V) on commit {commit}"
        first = f"# generated by benches/model.py {how} at {where}, from schematic block runs"
        write_parameters(parameters, table, values, vdd, celsius, first)
        source = f"benches/model.py {how} at {where}, from the settle run of the bias cell"
        for line in bias_lines(os.path.join(parameters, "bias_table.txt"), values["tail_bias"], vdd, source):
            print(line)

        if not target:
            model_runs(parameters, folder)
            for line in noise.result():
                print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    # Only the codes as counted at the corner must stay inside the DAC. A code one count off or
    # calibrated at the other temperature end is clamped as the sequencer clamps it, and its note says so.
    saturated = [divide for divide, entry in codes.items() if entry[2]]
    saturated += sorted({case[2] for case in families["charge"] if case[6]} - set(saturated))
    if saturated:
        raise measure.MeasureError("pump code saturates at N = " + ", ".join(str(n) for n in saturated))


def hand_environment(target):
    """Header, netlist and run folder for a run outside signoff, at the corner that names target."""
    corner_name = os.path.basename(os.path.normpath(target))
    with open(os.path.join(ROOT, "signoff", "anitri.limits.toml"), "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if corner_name not in corners:
        raise spice.SpiceError(f"{target} does not end in a corner name ({', '.join(corners)})")
    corner = corners[corner_name]
    folder = os.path.join(ROOT, "build", "model", corner_name)
    os.makedirs(folder, exist_ok=True)
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    header = [
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write("\n".join(header) + "\n")
    netlists = sorted(glob.glob(os.path.join(ROOT, "build", "cells", "*.spice")))
    if not netlists:
        raise spice.SpiceError("no netlists in build/cells (make netlists)")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        for path in netlists:
            with open(path) as source:
                handle.write(source.read() + "\n")
    os.environ.update({
        "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
        "SIGNOFF_DIR": folder,
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_TEMP": str(corner["temp"]),
    })


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-params", metavar="FOLDER",
                        help="fit at the corner that names FOLDER and write its parameter set there")
    arguments = parser.parse_args()
    try:
        if arguments.write_params:
            hand_environment(arguments.write_params)
            main(os.path.join(ROOT, arguments.write_params))
        else:
            main()
    except (spice.SpiceError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
