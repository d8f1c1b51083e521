"""Charge per pulse pair of the charge pump against its DC current."""
import math

import fit
import measure

# farads of the deck's integrator on the probe current, so a volt on it is this many coulombs
INTEGRATOR_F = 1e-12


def pair_name(width_ns):
    """Figure name of the charge for one pair, up leading for a positive width."""
    if width_ns == 0:
        return "q_zero"
    side = "up" if width_ns > 0 else "dn"
    return f"q_{side}{round(abs(width_ns) * 1000):d}ps"


def charges(figures, widths_ns, capacitance):
    """Charge of every pair in C: the integrator's rise over the pair's window, plus the charge that
    the pump's own vp capacitance (F) still holds at the window's end. Missing or non-finite figures
    and a capacitance that is not positive fail."""
    if not capacitance > 0:
        raise measure.MeasureError(f"vp capacitance {capacitance} F is not positive")
    found = {}
    for width in widths_ns:
        name = pair_name(width)
        values = []
        for measured in (f"{name}_sum_begin", f"{name}_sum_end", f"{name}_begin", f"{name}_end"):
            if measured not in figures:
                raise measure.MeasureError(f"no figure {measured}")
            if not math.isfinite(figures[measured]):
                raise measure.MeasureError(f"{measured} is {figures[measured]}")
            values.append(figures[measured])
        sum_begin, sum_end, begin, end = values
        found[width] = INTEGRATOR_F * (sum_end - sum_begin) + capacitance * (end - begin)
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


def pair_widths(widths_ns):
    """Signed net widths of a deck's pairs as charges() reads them, the zero-width pair first."""
    return [0] + [sign * width for width in widths_ns for sign in (1, -1)]


def effective_current(charge_by_width):
    """Current in A that the pulses deliver: the charge over that of the zero-width pair, divided by
    the net width, averaged over every pair of either side. A pair whose charge runs against its
    side fails, because the pump would then push the loop the wrong way."""
    zero = offset(charge_by_width)
    currents = []
    for width, charge in charge_by_width.items():
        if width == 0:
            continue
        current = (charge - zero) / (width * 1e-9)
        if not math.isfinite(current) or current <= 0:
            raise measure.MeasureError(f"the pair of {width} ns delivers {current:.3e} A")
        currents.append(current)
    if not currents:
        raise measure.MeasureError("no pair with a net width")
    return sum(currents) / len(currents)


class ChargeFit:
    """Current that the pulses deliver over the code and vp: a line over the code at each measured
    vp, whose unit and offset are linear in vp between the measured levels and held beyond them."""

    def __init__(self, currents):
        """currents maps (code, vp in V) to the effective current in A, at two codes or more at each vp."""
        levels = sorted({volts for _, volts in currents})
        if not levels:
            raise measure.MeasureError("no pulse-pair currents to fit")
        self.levels, self.units, self.offsets = levels, [], []
        for level in levels:
            unit, offset = fit.pump_units({code: amps for (code, volts), amps in currents.items() if volts == level})
            self.units.append(unit)
            self.offsets.append(offset)

    def terms(self, volts):
        """Unit current and offset in units at vp."""
        if volts <= self.levels[0]:
            return self.units[0], self.offsets[0]
        if volts >= self.levels[-1]:
            return self.units[-1], self.offsets[-1]
        for index in range(len(self.levels) - 1):
            low, high = self.levels[index], self.levels[index + 1]
            if volts <= high:
                share = (volts - low) / (high - low)
                unit = self.units[index] + share * (self.units[index + 1] - self.units[index])
                offset = self.offsets[index] + share * (self.offsets[index + 1] - self.offsets[index])
                return unit, offset
        raise measure.MeasureError(f"vp {volts} V outside the fit")

    def current(self, code, volts):
        unit, offset = self.terms(volts)
        return unit * (code + offset)
