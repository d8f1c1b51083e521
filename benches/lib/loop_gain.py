"""Open-loop gain of the third-order charge-pump loop, its crossover and phase margin, and the
sequencer's pump code."""
import cmath
import math

import measure

REFERENCE_HZ = 50e6

# The sequencer's constant, as in the RTL, takes the pump at CHARGE_RATIO of its DC current times
# the net width, so their product sets the crossover's target. The ratio is the mean over the
# cases that the model bench evaluates at the three corners (0.59 to 0.75 of the DC current).
GAIN_CONSTANT = 95.0
CHARGE_RATIO = 0.67
SEQUENCER_OFFSET = 6
GAIN_WINDOW_CYCLES = 64


def open_loop(omega, current, filter_values, gain_hz, divide, delay):
    """L(j omega) of pump current, filter transimpedance to vctrl, oscillator gain in Hz/V, divider
    and a pure delay."""
    s = 1j * omega
    r1, c1, c2, r3, c3 = (filter_values[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    node = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    transimpedance = 1 / node / (1 + s * r3 * c3)
    return current * transimpedance * gain_hz / (s * divide) * cmath.exp(-s * delay)


def crossover(current, filter_values, gain_hz, divide, delay, low=1e3, high=1e9):
    """Unity-gain frequency in Hz and phase margin in degrees.

    The magnitude of a type-II loop falls at every frequency, so the crossing is found by
    bisection on a log scale; a gain that never crosses inside [low, high] fails.
    """
    if current <= 0 or gain_hz <= 0 or divide <= 0:
        raise measure.MeasureError("loop needs a positive pump current, oscillator gain and divide ratio")

    def magnitude(hertz):
        return abs(open_loop(2 * math.pi * hertz, current, filter_values, gain_hz, divide, delay))

    if not magnitude(low) > 1 > magnitude(high):
        raise measure.MeasureError("open-loop gain does not cross unity between "
                                   f"{low:.0f} Hz and {high:.0f} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    hertz = math.sqrt(low * high)
    omega = 2 * math.pi * hertz

    # phase of s squared times the loop, with the delay taken apart, so the angle never wraps
    shaped = -omega * omega * open_loop(omega, current, filter_values, gain_hz, divide, 0.0)
    margin = math.degrees(cmath.phase(shaped)) - math.degrees(omega * delay)
    return hertz, margin


def count(frequency, reference=REFERENCE_HZ):
    """Monitor count of a 64-cycle tap window: the oscillator's cycles, floored. The logic reads the
    cycles from the prescaler's edge count and state at both ends of the window, so its count is this
    one or one more, as the window falls on the oscillator's phase."""
    return math.floor(frequency * GAIN_WINDOW_CYCLES / reference)


def pump_code(low_count, high_count, divide, code_max, constant=GAIN_CONSTANT, offset=SEQUENCER_OFFSET):
    """Code that the sequencer sets from the counts at the window's low and high taps, and whether
    it saturates. Units round half up, as the sequencer's adder does."""
    span = high_count - low_count
    if span <= 0:
        raise measure.MeasureError(f"tap counts {low_count} and {high_count} give no gain")
    units = math.floor(constant * divide / span + 0.5)
    code = units - offset
    saturated = code < 0 or code > code_max
    return min(max(code, 0), code_max), saturated


def brackets(low_count, high_count, divide):
    """The sequencer's band check: the target count lies between the two tap counts."""
    return low_count < GAIN_WINDOW_CYCLES * divide < high_count


def lowest(values):
    if not values:
        raise measure.MeasureError("no values")
    return min(values, key=lambda item: item[0])


def highest(values):
    if not values:
        raise measure.MeasureError("no values")
    return max(values, key=lambda item: item[0])
