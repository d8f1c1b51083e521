"""Readings of the co-simulated frequency monitor, and the monitor rows' figures."""
import re

READING = re.compile(r"^monitor_reading divide (\d+) count (\d+) flag ([01]) lost ([01]) cycles (\d+) at (\d+) ps$")
REFERENCE_CYCLES = 64


class ReadingError(Exception):
    pass


def first_reading(log, divide):
    """Count and flag of the first window that the harness printed for this divide ratio."""
    count, flag, _ = first_window(log, divide)
    return count, flag


def first_window(log, divide):
    """Count, flag and oscillator cycles of the first window that the harness printed."""
    readings = []
    for number, line in enumerate(log.splitlines(), 1):
        if "monitor_reading" not in line:
            continue
        # ngspice's progress lines carry no newline, so a reading can start mid-line
        text = line[line.index("monitor_reading"):].strip()
        match = READING.match(text)
        if not match:
            raise ReadingError(f"line {number} is garbled: {text!r}")
        readings.append(tuple(int(group) for group in match.groups()))
    if not readings:
        raise ReadingError("the monitor printed no reading")
    read_divide, count, flag, lost, cycles, _ = readings[0]
    if read_divide != divide:
        raise ReadingError(f"the monitor read divide {read_divide}, the deck set {divide}")
    if lost:
        raise ReadingError("the monitor lost the reference during the window")
    return count, flag, cycles


def figures(readings):
    """Row figures from {(divide, offset): (count, flag)}, offset 0 for an exact input."""
    exact = {key: value for key, value in readings.items() if key[1] == 0}
    offset = {key: value for key, value in readings.items() if key[1] != 0}
    if not exact or not offset:
        raise ReadingError("both exact and offset inputs are needed")
    count_error = max(abs(count - 8 * divide) for (divide, _), (count, _) in exact.items())
    offset_flag = min(flag for _, flag in offset.values())
    false_flag = max(flag for _, flag in exact.values())
    return count_error, offset_flag, false_flag


def cycle_error(cycles):
    """Largest distance in oscillator cycles of a window's cycle count from the input's exact count,
    from {(divide, offset): cycles}."""
    if not cycles:
        raise ReadingError("no cycle counts")
    return max(abs(count - REFERENCE_CYCLES * divide * (1 + offset)) for (divide, offset), count in cycles.items())
