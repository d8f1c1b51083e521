"""Start-up of the coupled rings: cycles, settling to steady oscillation and the coupled mode."""
import statistics

import measure
from oscillator import subcircuit

# ngspice's notes when a deck's own stop breakpoint ends a tran or resume
STOPS = r"^\s*(tran )?simulation interrupted\s*$|condition met|pause requested"


def rising_edges(time, value, hysteresis):
    """Rising zero crossings of a differential signal that first went below -hysteresis and then
    reached +hysteresis, so that the small wobble of a ring that has not started counts no edge."""
    if len(time) != len(value) or len(time) < 2:
        raise measure.MeasureError("edges need two equal vectors of two points or more")
    if hysteresis <= 0:
        raise measure.MeasureError("hysteresis must be positive")
    edges = []
    armed = False
    candidate = None
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if after < -hysteresis:
            armed = True
            candidate = None
        elif armed and candidate is None and before < 0.0 <= after:
            candidate = time[index - 1] + (0.0 - before) / (after - before) * (time[index] - time[index - 1])
        if candidate is not None and after >= hysteresis:
            edges.append(candidate)
            armed = False
            candidate = None
    return edges


def cycles(time, value, edges):
    """(start, period, peak-to-peak) of every cycle between successive edges."""
    found = []
    index = 0
    for begin, end in zip(edges, edges[1:]):
        while index < len(time) and time[index] < begin:
            index += 1
        inside = []
        while index < len(time) and time[index] < end:
            inside.append(value[index])
            index += 1
        if len(inside) < 4:
            raise measure.MeasureError(f"cycle at {begin * 1e9:.2f} ns has {len(inside)} points")
        found.append((begin, end - begin, max(inside) - min(inside)))
        index = max(0, index - 1)
    return found


def settling(found, reference_end, least=20, period_tolerance=0.01, swing_tolerance=0.05):
    """Start of the first cycle from which every cycle up to reference_end keeps its period and swing
    within the tolerances of their medians over the last `least` cycles before reference_end.
    Returns (start, final period, final swing)."""
    kept = [cycle for cycle in found if cycle[0] + cycle[1] <= reference_end]
    if len(kept) < least:
        raise measure.MeasureError(f"{len(kept)} whole cycles before {reference_end * 1e6:.3f} us, need {least}")
    final_period = statistics.median(cycle[1] for cycle in kept[-least:])
    final_swing = statistics.median(cycle[2] for cycle in kept[-least:])
    if final_period <= 0 or final_swing <= 0:
        raise measure.MeasureError("the ring has no final period or swing")
    start = None
    for begin, period, swing in reversed(kept):
        if abs(period / final_period - 1) > period_tolerance or abs(swing / final_swing - 1) > swing_tolerance:
            break
        start = begin
    if start is None:
        raise measure.MeasureError("the last cycle before the reference end is off its own median")
    return start, final_period, final_swing


def lags(first, second, begin, end):
    """Delay of each edge of `second` after each edge of `first` from begin to end, in degrees of
    the local period of `first`."""
    chosen = [edge for edge in first if begin <= edge < end]
    found = []
    for this, following in zip(chosen, chosen[1:]):
        later = [edge for edge in second if this <= edge < following]
        if len(later) != 1:
            raise measure.MeasureError(f"{len(later)} edges of the second ring in the cycle at "
                                       f"{this * 1e9:.2f} ns, expected 1")
        found.append(360.0 * (later[0] - this) / (following - this))
    if not found:
        raise measure.MeasureError(f"no whole cycle from {begin * 1e6:.3f} to {end * 1e6:.3f} us")
    return found


def worst_lag(values, expected=30.0):
    """The lag farthest from the expected mode."""
    if not values:
        raise measure.MeasureError("no lags")
    return max(values, key=lambda value: abs(value - expected))


def falling_time(time, value, level, after=0.0):
    """First time after `after` at which value falls through level."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = value[index - 1], value[index]
        if before > level >= now:
            return time[index - 1] + (before - level) / (before - now) * (time[index] - time[index - 1])
    raise measure.MeasureError(f"no fall through {level:.3f} V after {after * 1e6:.3f} us")


def value_at(time, value, moment):
    """value at a moment inside the run, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise measure.MeasureError("interpolation needs two equal vectors of two points or more")
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasureError(f"{moment * 1e6:.3f} us lies outside the run")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span <= 0:
                return value[index]
            return value[index - 1] + (value[index] - value[index - 1]) * (moment - time[index - 1]) / span
    return value[-1]


def tail_cell(netlist, cell="ring_stage", pin="vbn", tails=1):
    """A subcircuit CELL_tail (drain, gate, vss) of the transistors of cell whose gate is pin, as the
    cell's netlist gives them, so a deck can hang the tails' own gate load on the bias. A cell with
    several stages has that many tails, whose drains all become the one drain pin."""
    ports, body = subcircuit(netlist, cell)
    devices = [line.split() for line in body
               if line[:1] in "xXmM" and len(line.split()) > 5 and "mos" in line.split()[5].lower()]
    chosen = [device for device in devices if device[2] == pin]
    if not chosen:
        raise measure.MeasureError(f"no transistor of {cell} has its gate on {pin}")
    # an extracted finger may name its source first
    chosen = [[d[0], d[3], d[2], d[1]] + d[4:] if d[1] == "vss" and d[3] != "vss" else d for d in chosen]
    drains = {device[1] for device in chosen}
    if len(drains) != tails or any(device[3] != "vss" or device[4] != "vss" for device in chosen):
        raise measure.MeasureError(f"the {pin} transistors of {cell} are not {tails} tail(s) to vss")
    if drains & set(ports):
        raise measure.MeasureError(f"a tail of {cell} drives a port of it")
    lines = [f".subckt {cell}_tail drain {pin} vss"]
    lines += [" ".join([device[0], "drain"] + device[2:]) for device in chosen]
    return lines + [".ends"]


def without_output(netlist, cell="swing_amplifier", pin="out"):
    """A subcircuit CELL_input holding cell's devices with no terminal on its output pin, so the stage
    that drives the pin and whatever the pin drives are cut and the stages before it keep their load."""
    ports, body = subcircuit(netlist, cell)
    if pin not in ports:
        raise measure.MeasureError(f"{cell} has no pin {pin}")
    devices = [line.split() for line in body if line.strip() and line[0] in "xXmMcCrR"]
    kept = [device for device in devices if pin not in device[1:5]]
    if len(kept) == len(devices):
        raise measure.MeasureError(f"nothing of {cell} drives {pin}")
    return ([f".subckt {cell}_input {' '.join(port for port in ports if port != pin)}"]
            + [" ".join(device) for device in kept] + [".ends"])


def cut_level(path, name, netlist, cell="swing_amplifier", pin="out"):
    """The SPICE level `name` from path as NAME_cut, with every instance of cell calling CELL_input
    without its pin, which leaves that net of the level to its wire load alone."""
    ports = subcircuit(netlist, cell)[0]
    if pin not in ports:
        raise measure.MeasureError(f"{cell} has no pin {pin}")
    position = 1 + ports.index(pin)
    level_ports, body = subcircuit(path, name)
    lines, cut = [f".subckt {name}_cut {' '.join(level_ports)}"], 0
    for line in body:
        fields = line.split()
        if fields and fields[0][:1] in "xX" and fields[-1] == cell:
            if len(fields) != len(ports) + 2:
                raise measure.MeasureError(f"{fields[0]} of {name} has {len(fields) - 2} nodes, "
                                           f"{cell} has {len(ports)}")
            del fields[position]
            fields[-1] = cell + "_input"
            cut += 1
        if fields:
            lines.append(" ".join(fields))
    if not cut:
        raise measure.MeasureError(f"{name} has no instance of {cell}")
    return lines + [".ends"]
