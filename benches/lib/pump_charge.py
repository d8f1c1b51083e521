"""Charge per pulse pair of the charge pump against its DC current."""
import math

import measure


def pair_name(width_ns):
    """Figure name of the charge for one pair, up leading for a positive width."""
    if width_ns == 0:
        return "q_zero"
    side = "up" if width_ns > 0 else "dn"
    return f"q_{side}{round(abs(width_ns) * 1000):d}ps"


def charges(figures, widths_ns, prefix=""):
    """Charge of every pair, in C, from the figures of one run; missing or non-finite ones fail."""
    found = {}
    for width in widths_ns:
        name = prefix + pair_name(width)
        if name not in figures:
            raise measure.MeasureError(f"no figure {name}")
        value = figures[name]
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is {value}")
        found[width] = value
    return found


def offset(charge_by_width):
    """Charge of the pair with no net width, the static offset of the pump."""
    if 0 not in charge_by_width:
        raise measure.MeasureError("no zero-width pair")
    return charge_by_width[0]


def ratios(charge_by_width, up_current, down_current):
    """Charge increment over the zero-width pair, divided by the DC current times the net width.

    up_current and down_current are the magnitudes of the DC currents in A at the run's vp.
    Returns a dict of net width (ns, signed) to ratio."""
    if not (up_current > 0 and down_current > 0):
        raise measure.MeasureError(f"DC currents {up_current} and {down_current} A are not both positive")
    zero = offset(charge_by_width)
    found = {}
    for width, charge in charge_by_width.items():
        if width == 0:
            continue
        current = up_current if width > 0 else down_current
        found[width] = (charge - zero) / (current * width * 1e-9)
    if not found:
        raise measure.MeasureError("no pair with a net width")
    return found


def extremes(values):
    """Smallest and largest of a non-empty collection of ratios."""
    values = list(values)
    if not values:
        raise measure.MeasureError("no ratios")
    if any(not math.isfinite(value) for value in values):
        raise measure.MeasureError("a ratio is not finite")
    return min(values), max(values)
