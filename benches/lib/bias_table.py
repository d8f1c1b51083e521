"""The tail bias table of the real-number model (model/tail_bias.sv) from one settle run."""
import math

import bias_settle
import measure
import ring_start

NAMES = ("gain_per_v", "release_step", "release_time_constant", "held_time_constant")
MAX_ROWS = 1024

# the last held sample, as the settle bench reads it
HELD_BEFORE_US = 0.01

# The filter's time constant is 18 to 35 us, so the run goes on this long after the release and the
# fit starts after the hold's own edge.
AFTER_RELEASE_US = 30.0
FIT_FROM_US = bias_settle.AFTER_RELEASE_US
FIT_SPAN_US = 5.0

# the held approach is read on its last stretch, from a thousandth of its largest distance down by e
HELD_FIT_SHARE = 1e-3

# rows keep linear interpolation within this fraction of the ring's frequency
ROW_TOLERANCE = 1e-5


def release_fit(time, error, released):
    """Time constant and value at the release of the error's decay after it, by a straight line
    through the logarithm of the error."""
    points = [(moment, value) for moment, value in zip(time, error) if moment >= released + FIT_FROM_US * 1e-6]
    if not points or points[-1][0] - points[0][0] < FIT_SPAN_US * 1e-6:
        raise measure.MeasureError(f"less than {FIT_SPAN_US:g} us of the run after the release to fit its decay")
    sign = 1.0 if points[0][1] > 0 else -1.0
    if any(sign * value <= 0 for _, value in points):
        raise measure.MeasureError("the error after the release crosses zero, so its decay has no time constant")
    count = len(points)
    mean_t = sum(moment for moment, _ in points) / count
    mean_l = sum(math.log(sign * value) for _, value in points) / count
    spread = sum((moment - mean_t) ** 2 for moment, _ in points)
    slope = sum((moment - mean_t) * (math.log(sign * value) - mean_l) for moment, value in points) / spread
    if slope >= 0:
        raise measure.MeasureError("the error after the release does not decay")
    return -1.0 / slope, sign * math.exp(mean_l + slope * (released - mean_t))


def between(time, distance, index, level):
    """Time at which distance passes level between samples index and index + 1."""
    share = (distance[index] - level) / (distance[index] - distance[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def held_fit(time, error):
    """Time constant of the held bias's last approach to its final value, from where it lies a
    thousandth of its largest distance away to where it lies that over e."""
    distance = [abs(value - error[-1]) for value in error]
    level = HELD_FIT_SHARE * max(distance)
    if level <= 0:
        raise measure.MeasureError("the held bias never moves")
    last = max(index for index, value in enumerate(distance) if value >= level)
    below = [index for index in range(last + 1, len(time)) if distance[index] <= level / math.e]
    if not below:
        raise measure.MeasureError("the held bias does not settle before the release")
    return between(time, distance, below[0] - 1, level / math.e) - between(time, distance, last, level)


def thinned(time, error, tolerance):
    """Indices of the rows kept so that the line between neighbours stays within tolerance."""
    def straight(first, last):
        slope = (error[last] - error[first]) / (time[last] - time[first])
        return all(abs(error[first] + slope * (time[index] - time[first]) - error[index]) <= tolerance
                   for index in range(first + 1, last))

    kept = [0]
    end = 1
    while end < len(time):
        if end + 1 < len(time) and straight(kept[-1], end + 1):
            end += 1
            continue
        kept.append(end)
        end += 1
    return kept


def table(time, vbn_ring, hold, operating, gain_per_v, vdd):
    """Rows (seconds since the end of the supply ramp, volts from the operating point) while the hold
    is high from power-up, and the four named values."""
    if not len(time) == len(vbn_ring) == len(hold) or len(time) < 10:
        raise measure.MeasureError("the settle run needs equal vectors of ten points or more")
    if not gain_per_v > 0:
        raise measure.MeasureError(f"tail gain {gain_per_v:g} per volt is not positive")
    ramp_end = bias_settle.RAMP_NS * 1e-9
    released = ring_start.falling_time(time, hold, vdd / 2, after=ramp_end)
    held_end = released - HELD_BEFORE_US * 1e-6
    if held_end <= ramp_end:
        raise measure.MeasureError("the hold fell before the supply ramp ended")
    if any(value < vdd / 2 for moment, value in zip(time, hold) if ramp_end <= moment <= held_end):
        raise measure.MeasureError("the hold was not high from the end of the supply ramp to its fall")
    if any(value > vdd / 2 for moment, value in zip(time, hold) if moment > released + HELD_BEFORE_US * 1e-6):
        raise measure.MeasureError("the hold rose again after its fall")

    inside = [index for index, moment in enumerate(time) if ramp_end < moment < held_end]
    moments = [ramp_end] + [time[index] for index in inside] + [held_end]
    error = [ring_start.value_at(time, vbn_ring, ramp_end) - operating]
    error += [vbn_ring[index] - operating for index in inside]
    error.append(ring_start.value_at(time, vbn_ring, held_end) - operating)
    moments = [moment - ramp_end for moment in moments]

    error_after = [value - operating for value in vbn_ring]
    release_time_constant, at_release = release_fit(time, error_after, released)
    values = {
        "gain_per_v": gain_per_v,
        "release_step": at_release - error[-1],
        "release_time_constant": release_time_constant,
        "held_time_constant": held_fit(moments, error),
    }
    kept = thinned(moments, error, ROW_TOLERANCE / gain_per_v)
    if len(kept) > MAX_ROWS:
        raise measure.MeasureError(f"the table needs {len(kept)} rows, more than {MAX_ROWS}")
    return [(moments[index], error[index]) for index in kept], values


def write(path, time, vbn_ring, hold, operating, gain_per_v, vdd, source):
    """Writes the table for `source` (the bench, corner and commit) and returns its figures."""
    rows, values = table(time, vbn_ring, hold, operating, gain_per_v, vdd)
    lines = [f"# generated by benches/lib/bias_table.py for {source}"]
    lines += [f"{name} {values[name]:.6e}" for name in NAMES]
    lines.append("# seconds since the end of the supply ramp, volts from the operating point, hold high")
    lines += [f"{moment:.6e} {value:.6e}" for moment, value in rows]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return {
        "bias_held_mv": 1e3 * rows[-1][1],
        "bias_release_step_mv": 1e3 * values["release_step"],
        "bias_release_tau_us": 1e6 * values["release_time_constant"],
        "bias_held_tau_us": 1e6 * values["held_time_constant"],
        "bias_rows": len(rows),
    }


def read(path):
    """The named values and rows of a table, as the model reads them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    values, rows = {}, []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            value = float(fields[1])
            if fields[0] in NAMES:
                values[fields[0]] = value
            else:
                rows.append((float(fields[0]), value))
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from error
    missing = [name for name in NAMES if name not in values]
    if missing or len(rows) < 2 or rows[0][0] != 0:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}" if missing else f"{path}: rows do not start at 0")
    if any(later <= earlier for (earlier, _), (later, _) in zip(rows, rows[1:])):
        raise measure.MeasureError(f"{path}: times do not rise")
    return values, rows
