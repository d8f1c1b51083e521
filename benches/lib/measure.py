"""Edge, frequency, phase and power measurements on ngspice wrdata tables."""
import math


class MeasureError(Exception):
    pass


def read_table(path, count):
    """Read a wrdata file holding `count` vectors, as time plus one column each."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    time, columns = [], [[] for _ in range(count)]
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan")
        time.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, columns


def read_headed(path, keys, columns):
    """Header lines ("# key value ...") named in keys and the numbered rows of a text table, each row
    (line number, fields) with exactly `columns` fields. A file that cannot be read or a row of
    another width fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    header, rows = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) >= 3 and fields[1] in keys:
                header[fields[1]] = fields[2:]
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        rows.append((number, fields))
    missing = [name for name in keys if name not in header]
    if missing:
        raise MeasureError(f"{path}: no {' or '.join(missing)} line")
    return header, rows


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("crossings need two equal vectors of two points or more")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def edge_errors(reference, feedback):
    """Feedback edge minus the nearest reference edge, for every reference edge."""
    if not reference or not feedback:
        raise MeasureError("no edges")
    errors = []
    for edge in reference:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        errors.append(nearest - edge)
    return errors


def lock_error(reference, feedback, cycles=20):
    """Largest edge error over the last `cycles` reference edges."""
    if len(reference) < cycles:
        raise MeasureError(f"{len(reference)} reference edges, need {cycles}")
    if len(feedback) < cycles:
        raise MeasureError(f"{len(feedback)} feedback edges, need {cycles}")
    last = reference[-cycles:]
    period = (last[-1] - last[0]) / (cycles - 1)
    errors = edge_errors(last, feedback)
    for error in errors:
        if abs(error) > period / 2:
            raise MeasureError("a reference edge has no feedback edge within half a period")
    return max(abs(error) for error in errors)


def frequency(edges, count=None):
    """Mean frequency over the last `count` edge intervals (all when None)."""
    if len(edges) < 2:
        raise MeasureError("frequency needs two edges or more")
    chosen = edges if count is None else edges[-(count + 1):]
    if len(chosen) < 2 or (count is not None and len(chosen) != count + 1):
        raise MeasureError(f"frequency needs {count} intervals")
    return (len(chosen) - 1) / (chosen[-1] - chosen[0])


def pieces(time, value, start, stop):
    """The linear pieces of a sampled waveform inside [start, stop], as (left, right, at_left, at_right)."""
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        at_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        yield left, right, at_left, at_right


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop], current positive into the circuit."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the data")
    energy = sum(0.5 * (at_left + at_right) * (right - left)
                 for left, right, at_left, at_right in pieces(time, current, start, stop))
    return volts * energy / (stop - start)


def spacings_deg(phases, repeat, fewest=2):
    """Mean spacing in degrees from each phase's rising edge to the next phase's, over whole patterns.

    phases holds the rising edges of the 0, 90, 180 and 270 deg outputs in that order, and the
    edges repeat every `repeat` output cycles. The span runs from the first 0 deg edge over the
    most whole patterns the edges allow, at least `fewest`, and is the same for every phase.
    Returns the spacing of each adjacent pair (3 to 0 wraps) and the number of patterns read.
    """
    if repeat < 1 or fewest < 1:
        raise MeasureError("spacings need a pattern of one cycle or more")
    if len(phases) < 2:
        raise MeasureError("spacings need two phases or more")
    for edges in phases:
        if any(not math.isfinite(edge) for edge in edges):
            raise MeasureError("an edge time is not finite")
        if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
            raise MeasureError("edge times do not rise")

    reference = phases[0]
    for patterns in range((len(reference) - 1) // repeat, fewest - 1, -1):
        cycles = patterns * repeat
        begin, end = reference[0], reference[cycles]
        chosen = [[edge for edge in edges if begin <= edge < end] for edges in phases]
        if any(len(edges) != cycles for edges in chosen):
            raise MeasureError("a phase has more or fewer edges than the 0 deg phase over the span")
        delays = []
        for index, edges in enumerate(chosen):
            following = phases[(index + 1) % len(phases)]
            pair = [next((other - edge for other in following if other > edge), None) for edge in edges]
            if None in pair:
                break
            delays.append(sum(pair) / cycles)
        else:
            period = (end - begin) / cycles
            return [360.0 * delay / period for delay in delays], patterns
    raise MeasureError(f"the edges hold fewer than {fewest} whole patterns of {repeat} cycles")


def worst_departure(values, target):
    """Largest departure of any value from target."""
    if not values:
        raise MeasureError("no values")
    return max(abs(value - target) for value in values)


def band_overlaps(at_low, at_high):
    """Overlap of each adjacent band pair as a percentage of its band step.

    at_low[b] and at_high[b] are band b's frequencies at the low and high window ends,
    band 0 fastest. The step of pair (b, b + 1) is at_low[b] - at_low[b + 1]; the overlap is
    at_high[b + 1] - at_low[b]. A pair whose step is not positive is returned as None.
    """
    if len(at_low) != len(at_high) or len(at_low) < 2:
        raise MeasureError("overlaps need equal lists of two bands or more")
    result = []
    for band in range(len(at_low) - 1):
        step = at_low[band] - at_low[band + 1]
        overlap = at_high[band + 1] - at_low[band]
        result.append(100.0 * overlap / step if step > 0 else None)
    return result
