"""Block fits for the real-number model: oscillator bank, temperature, filter, pump and PFD."""
import math

import measure

BANDS = 64


class Bank:
    """Output period as a line over the bank code at each measured control voltage, both terms
    interpolated in vctrl by the parabola through the three measured voltages whose middle lies
    nearest, and continued along the end parabola's slope outside them. One polynomial through five
    voltages would swing between them, and with a gain dip inside the window it put the local gain
    at the window's high end 20 % under that of the last two points."""

    def __init__(self, codes, volts, frequencies):
        if len(codes) < 2 or len(set(codes)) != len(codes):
            raise measure.MeasureError("the bank fit needs two distinct codes or more")
        if len(volts) < 2 or sorted(set(volts)) != list(volts):
            raise measure.MeasureError("the bank fit needs ascending distinct control voltages")
        if len(frequencies) != len(codes) or any(len(row) != len(volts) for row in frequencies):
            raise measure.MeasureError("one frequency for each code and control voltage")
        if any(not math.isfinite(value) or value <= 0 for row in frequencies for value in row):
            raise measure.MeasureError("every frequency must be positive")
        self.volts = list(volts)
        self.offsets, self.slopes, self.residual = [], [], 0.0
        for column in range(len(volts)):
            periods = [1.0 / row[column] for row in frequencies]
            offset, slope = line(codes, periods)
            self.offsets.append(offset)
            self.slopes.append(slope)
            for code, period in zip(codes, periods):
                error = abs((offset + slope * code) / period - 1.0)
                self.residual = max(self.residual, error)

    def _local(self, vctrl):
        """Measured voltages, offsets and slopes of the parabola that serves vctrl."""
        if len(self.volts) <= 3:
            first = 0
        else:
            middle = min(range(1, len(self.volts) - 1), key=lambda index: abs(self.volts[index] - vctrl))
            first = middle - 1
        chosen = slice(first, first + 3)
        return self.volts[chosen], self.offsets[chosen], self.slopes[chosen]

    def _terms(self, vctrl):
        volts, offsets, slopes = self._local(vctrl)
        low, high = self.volts[0], self.volts[-1]
        if low <= vctrl <= high:
            return lagrange(volts, offsets, vctrl), lagrange(volts, slopes, vctrl)
        end = low if vctrl < low else high
        offset = lagrange(volts, offsets, end) + lagrange_slope(volts, offsets, end) * (vctrl - end)
        slope = lagrange(volts, slopes, end) + lagrange_slope(volts, slopes, end) * (vctrl - end)
        return offset, slope

    def frequency(self, band, vctrl):
        offset, slope = self._terms(vctrl)
        period = offset + slope * band
        if period <= 0:
            raise measure.MeasureError(f"band {band} at {vctrl:.3f} V has no positive period in the fit")
        return 1.0 / period

    def base_capacitance(self, vctrl):
        """Band 0's total capacitance in bank steps: the period's offset over its slope in the code,
        since the period of a ring is proportional to its capacitance."""
        offset, slope = self._terms(vctrl)
        if slope <= 0 or offset <= 0:
            raise measure.MeasureError(f"the bank fit at {vctrl:.3f} V has offset {offset:.3e} s and slope "
                                       f"{slope:.3e} s a code, so no capacitance law")
        return offset / slope

    def gain(self, band, vctrl):
        """Local output gain dF/dvctrl in Hz/V."""
        volts, offsets, slopes = self._local(vctrl)
        end = min(max(vctrl, self.volts[0]), self.volts[-1])
        offset, slope = self._terms(vctrl)
        period = offset + slope * band
        derivative = lagrange_slope(volts, offsets, end) + band * lagrange_slope(volts, slopes, end)
        return -derivative / (period * period)


def line(xs, ys):
    """Least-squares line through (x, y) points: offset and slope."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise measure.MeasureError("a line needs two distinct x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def lagrange(xs, ys, x):
    total = 0.0
    for index, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for other, xj in enumerate(xs):
            if other != index:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def lagrange_slope(xs, ys, x):
    total = 0.0
    for index, (xi, yi) in enumerate(zip(xs, ys)):
        derivative = 0.0
        for skip, xk in enumerate(xs):
            if skip == index:
                continue
            term = 1.0 / (xi - xk)
            for other, xj in enumerate(xs):
                if other not in (index, skip):
                    term *= (x - xj) / (xi - xj)
            derivative += term
        total += derivative * yi
    return total


def local_gains(volts, hertz):
    """Slope of the parabola through three (volts, hertz) points at each of them, in Hz/V."""
    if len(volts) != 3 or len(hertz) != 3 or len(set(volts)) != 3:
        raise measure.MeasureError("local gains need three distinct control voltages and three frequencies")
    if any(not math.isfinite(value) or value <= 0 for value in hertz):
        raise measure.MeasureError("every frequency must be positive")
    return [lagrange_slope(volts, hertz, value) for value in volts]


def gain_errors(volts, table, settled):
    """Local gains of the table and of a settled run at the same three voltages, and the table's
    departure from the settled run at each, in percent. A settled gain that is not positive fails."""
    ours, theirs = local_gains(volts, table), local_gains(volts, settled)
    if any(not gain > 0 for gain in theirs):
        raise measure.MeasureError("the settled run's gain is not positive across the window")
    return ours, theirs, [100 * (mine / other - 1) for mine, other in zip(ours, theirs)]


def table_text(bank, volts, scale=1.0):
    """The oscillator table: a `# volts` line, then each band's output frequencies in Hz."""
    lines = ["# volts " + " ".join(f"{value:.4f}" for value in volts)]
    for band in range(BANDS):
        values = [bank.frequency(band, value) / scale for value in volts]
        lines.append(f"{band} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def read_table(text):
    """Control voltages and the 64 rows of an oscillator table."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    while rows and rows[0][0].startswith("#") and rows[0][:2] != ["#", "volts"]:
        rows.pop(0)
    if not rows or rows[0][:2] != ["#", "volts"]:
        raise measure.MeasureError("an oscillator table starts with a `# volts` line")
    try:
        volts = [float(value) for value in rows[0][2:]]
        table = [[float(value) for value in row] for row in rows[1:]]
    except ValueError as error:
        raise measure.MeasureError(f"oscillator table: {error}") from error
    if len(volts) < 2 or len(table) != BANDS:
        raise measure.MeasureError(f"oscillator table has {len(volts)} voltages and {len(table)} bands")
    for band, row in enumerate(table):
        if row[0] != band or len(row) != len(volts) + 1:
            raise measure.MeasureError(f"oscillator table row {band} is malformed")
    return volts, [row[1:] for row in table]


def temperature_coefficients(readings):
    """Linear and quadratic coefficients about 25 C from (celsius, hertz) at three temperatures."""
    if len(readings) != 3 or len({celsius for celsius, _ in readings}) != 3:
        raise measure.MeasureError("temperature fit needs three distinct temperatures")
    by_temp = dict(readings)
    if 25 not in by_temp:
        raise measure.MeasureError("temperature fit needs a reading at 25 C")
    reference = by_temp[25]
    if reference <= 0 or any(value <= 0 for value in by_temp.values()):
        raise measure.MeasureError("temperature fit needs positive frequencies")
    (t1, f1), (t2, f2) = [(celsius - 25, value) for celsius, value in readings if celsius != 25]
    r1, r2 = f1 / reference - 1, f2 / reference - 1
    determinant = t1 * t2 * t2 - t2 * t1 * t1
    linear = (r1 * t2 * t2 - r2 * t1 * t1) / determinant
    quadratic = (t1 * r2 - t2 * r1) / determinant
    return linear, quadratic


def temperature_scale(linear, quadratic, celsius):
    offset = celsius - 25
    return 1 + linear * offset + quadratic * offset * offset


def filter_values(low, middle):
    """R1, C1, C2, R3 and C3 of the third-order filter from two .ac points.

    low and middle each hold the angular frequency, the admittance at vp with vctrl open
    (open), the transfer vctrl over vp (transfer) and, for low only, the admittance at vp
    with vctrl held (held). low must lie far below the zero and middle near it.
    """
    omega = low["omega"]
    r3 = 1 / low["held"].real
    ratio = low["transfer"]
    c3 = (-ratio.imag / ratio.real) / (omega * r3)
    total = low["open"].imag / omega - c3 * ratio.real

    omega = middle["omega"]
    ratio = middle["transfer"]
    rest = (middle["open"] - 1j * omega * c3 * ratio) / omega
    if rest.real <= 0:
        raise measure.MeasureError("filter fit: no series resistance seen at the middle frequency")
    x1 = (total - rest.imag) / rest.real
    c1 = rest.real * (1 + x1 * x1) / x1
    r1 = x1 / (omega * c1)
    c2 = total - c1
    values = {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"filter fit gives {name} = {value}")
    return values


def filter_response(values, omega):
    """Open and held admittances at vp and the transfer to vctrl, for tests and checks."""
    s = 1j * omega
    r1, c1, c2, r3, c3 = (values[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    zero_branch = 1 / (r1 + 1 / (s * c1))
    held = s * c2 + zero_branch + 1 / r3
    open_ = s * c2 + zero_branch + 1 / (r3 + 1 / (s * c3))
    return {"omega": omega, "open": open_, "held": held, "transfer": 1 / (1 + s * r3 * c3)}


def pump_units(currents):
    """Unit current and offset in units from {code: current} at two codes or more."""
    if len(currents) < 2:
        raise measure.MeasureError("pump fit needs two codes or more")
    codes = sorted(currents)
    offset, unit = line(codes, [currents[code] for code in codes])
    if unit <= 0:
        raise measure.MeasureError(f"pump current does not rise with the code ({unit:.3e} A a code)")
    return unit, offset / unit


def pulse_width(time, value, level, after):
    """Width of the first high pulse that starts after `after`."""
    rises = [edge for edge in measure.crossings(time, value, level, rising=True) if edge > after]
    if not rises:
        raise measure.MeasureError("no pulse")
    falls = [edge for edge in measure.crossings(time, value, level, rising=False) if edge > rises[0]]
    if not falls:
        raise measure.MeasureError("pulse does not end")
    return falls[0] - rises[0]


def threshold(time, value, signal, level, rising, after=0.0):
    """Value of `value` where `signal` first crosses `level` in one direction after `after`."""
    edges = [edge for edge in measure.crossings(time, signal, level, rising=rising) if edge > after]
    if not edges:
        raise measure.MeasureError("the comparator never switched")
    moment = edges[0]
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return value[index - 1] + share * (value[index] - value[index - 1])
    raise measure.MeasureError("crossing outside the data")


def complex_pairs(figures, name, count):
    """Complex values printed as NAME_re_K and NAME_im_K for K below count."""
    try:
        return [complex(figures[f"{name}_re_{index}"], figures[f"{name}_im_{index}"]) for index in range(count)]
    except KeyError as error:
        raise measure.MeasureError(f"missing .ac result {error}") from error
