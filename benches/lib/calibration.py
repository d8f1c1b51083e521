"""Start point of the loop: control voltage and local gain from a band's tuning points, and the pump code."""
import math

import measure

# The pump's unit current is half of vdd across 18 segments and R1 is 4 of them, and the pump
# delivers about 0.74 of its DC current times the net width, so the loop sees 6/73 of vdd a unit.
UNIT_TIMES_R1 = 1.0 / 9.0
CHARGE_RATIO = 0.74
OFFSET_UNITS = 6
CODES = 32


def control_for(tuning, target):
    """Control voltage that gives `target` and the local gain there, from (volts, hertz) points.

    The gain is the slope of the pair of points that brackets the target, or of the nearest
    pair when the target lies outside them, in which case the voltage is the nearest end.
    """
    points = sorted(tuning)
    if len(points) < 2 or len({volts for volts, _ in points}) != len(points):
        raise measure.MeasureError("need two or more distinct control voltages")
    pairs = list(zip(points, points[1:]))
    for (v1, f1), (v2, f2) in pairs:
        if min(f1, f2) <= target <= max(f1, f2) and f1 != f2:
            return v1 + (target - f1) * (v2 - v1) / (f2 - f1), (f2 - f1) / (v2 - v1)
    ends = [(abs(points[0][1] - target), points[0][0], pairs[0]),
            (abs(points[-1][1] - target), points[-1][0], pairs[-1])]
    _, volts, ((v1, f1), (v2, f2)) = min(ends)
    return volts, (f2 - f1) / (v2 - v1)


def pump_code(gain, vdd, divide, crossover):
    """Gain code that puts the loop's crossover at `crossover` for an oscillator gain in Hz/V.

    The crossover of a charge-pump loop is Icp R1 Kvco / (2 pi N) with Kvco in Hz/V.
    """
    if gain <= 0 or not math.isfinite(gain):
        raise measure.MeasureError(f"oscillator gain {gain} Hz/V is not positive")
    units = 2 * math.pi * crossover * divide / (UNIT_TIMES_R1 * CHARGE_RATIO * vdd * gain)
    return min(max(round(units) - OFFSET_UNITS, 0), CODES - 1)
