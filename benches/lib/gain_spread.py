"""Loop gain away from the calibration: gain counts off by one count and the bank at another
temperature."""
import loop_gain
import measure

# The sweep puts several points in every count even with three more bits, so no step of the count
# is missed.
SWEEP_SHARE = 0.02
SWEEP_POINTS = 4000


def count_step(frequency, count=loop_gain.count):
    """One least significant bit of count() near frequency, the smallest rise between neighbouring
    counts over the sweep. A count that never rises or falls anywhere on the sweep fails."""
    if not frequency > 0:
        raise measure.MeasureError(f"no count at {frequency} Hz")
    values = [count(frequency * (1 + SWEEP_SHARE * (2 * index / SWEEP_POINTS - 1)))
              for index in range(SWEEP_POINTS + 1)]
    steps = [after - before for before, after in zip(values, values[1:]) if after != before]
    if not steps:
        raise measure.MeasureError(f"the count does not change within {SWEEP_SHARE:.0%} of {frequency:.4g} Hz")
    if min(steps) < 0:
        raise measure.MeasureError(f"the count falls as the frequency rises near {frequency:.4g} Hz")
    return min(steps)


def counted_codes(low_hz, high_hz, divide, code_max, count=loop_gain.count, code=loop_gain.pump_code):
    """Codes that the sequencer sets from the counts at the low and high taps: as counted, with the
    span one count wider at each end (low_gain, the smaller code) and one count narrower
    (high_gain). Each is (code, saturated, low count, high count)."""
    low, high = count(low_hz), count(high_hz)
    step = count_step(low_hz, count)
    found = {}
    for name, move in (("counted", 0), ("low_gain", step), ("high_gain", -step)):
        low_count, high_count = low - move, high + move
        found[name] = code(low_count, high_count, divide, code_max) + (low_count, high_count)
    return found


class ScaledBank:
    """A fitted bank with every frequency, and so every gain, times a fixed factor, as the
    temperature factor moves it."""

    def __init__(self, bank, factor):
        if not factor > 0:
            raise measure.MeasureError(f"temperature factor {factor} is not positive")
        self.bank, self.factor = bank, factor

    def frequency(self, band, vctrl):
        return self.bank.frequency(band, vctrl) * self.factor

    def gain(self, band, vctrl):
        return self.bank.gain(band, vctrl) * self.factor


def extremes(cases):
    """Lowest crossover, highest crossover and least margin of (hertz, margin, ...) cases."""
    cases = list(cases)
    if not cases:
        raise measure.MeasureError("no loop cases")
    return (min(cases, key=lambda case: case[0]), max(cases, key=lambda case: case[0]),
            min(cases, key=lambda case: case[1]))
