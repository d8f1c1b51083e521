"""Loop figures of the two-run method: settling, count, sign of the correction and the phase-step model."""
import measure


def settle_time(reference, errors, limit):
    """Time from the first reference edge to the first one after which every error stays inside limit.

    Returns None when the last error is still outside.
    """
    if len(reference) != len(errors) or not errors:
        raise measure.MeasureError("settle time needs one error for each reference edge")
    for index in range(len(errors)):
        if all(abs(error) < limit for error in errors[index:]):
            return reference[index] - reference[0]
    return None


def counts(feedback, output):
    """Output rising edges inside each feedback period [feedback[k], feedback[k + 1])."""
    if len(feedback) < 2 or not output:
        raise measure.MeasureError("counts need two feedback edges and some output edges")
    result = []
    for begin, end in zip(feedback, feedback[1:]):
        result.append(sum(1 for edge in output if begin <= edge < end))
    return result


def high_time(time, value, level, begin, end):
    """Time that value spends above level between begin and end, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise measure.MeasureError("high time needs two equal vectors of two points or more")
    if not time[0] <= begin < end <= time[-1]:
        raise measure.MeasureError("high-time window lies outside the data")
    total = 0.0
    for left, right, low_value, high_value in measure.pieces(time, value, begin, end):
        above_left, above_right = low_value > level, high_value > level
        if above_left and above_right:
            total += right - left
        elif above_left != above_right:
            share = (level - low_value) / (high_value - low_value)
            crossing = left + share * (right - left)
            total += (crossing - left) if above_left else (right - crossing)
    return total


def mean_between(time, value, begin, end):
    """Mean of value over [begin, end]."""
    return measure.mean_power(time, value, 1.0, begin, end)


def control_load(time, current, ramps, window):
    """Capacitance that a controlled node draws, from the charge taken on the ramps of its source.

    ramps holds (start, volts before, volts after) for each ramp, and window is the span in seconds
    after each start over which the charge is summed. The source's current is positive out of its
    positive node, so a rise draws negative current. The result is the least-squares slope of
    charge against step, so a short step weighs little.
    """
    charge_step = step_squared = 0.0
    for start, before, after in ramps:
        charge = -measure.mean_power(time, current, 1.0, start, start + window) * window
        charge_step += charge * (after - before)
        step_squared += (after - before) ** 2
    if step_squared <= 0:
        raise measure.MeasureError("no ramp with a step in volts")
    return charge_step / step_squared


def table_slope(table, volts):
    """Slope of the piecewise-linear table at volts, continued along the end pieces."""
    points = sorted(table)
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if volts <= v2 or (v2, f2) == points[-1]:
            if v2 == v1:
                raise measure.MeasureError("two table points at one control voltage")
            return (f2 - f1) / (v2 - v1)
    raise measure.MeasureError("the table needs two points or more")


def table_value(table, volts):
    """Piecewise-linear value of the table at volts, continued along the end pieces as ngspice's pwl is."""
    points = sorted(table)
    slope = table_slope(points, volts)
    for (v1, f1), (v2, _) in zip(points, points[1:]):
        if volts <= v2 or v2 == points[-1][0]:
            return f1 + slope * (volts - v1)
    raise measure.MeasureError("the table needs two points or more")


def quadratic(table):
    """Least-squares a, b, c of f = a + b v + c v^2 through (volts, value) points, three or more."""
    if len(table) < 3 or len({volts for volts, _ in table}) < 3:
        raise measure.MeasureError("a quadratic needs three distinct control voltages")
    sums = [sum(volts ** power for volts, _ in table) for power in range(5)]
    right = [sum(value * volts ** power for volts, value in table) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] + [right[row]] for row in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(3):
            if row != column:
                share = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[column])]
    return tuple(matrix[index][3] / matrix[index][index] for index in range(3))


def step_response(values, current, gain, divide, reference_hz, cycles, step_cycle, step, time_step=1e-12):
    """Feedback minus reference edge time at each reference edge of a linear loop started in lock.

    values holds r1, c1, c2, r3 and c3 of the filter, current is the pump current in amperes, gain the
    oscillator gain in Hz/V at the lock point and divide the feedback ratio. From edge step_cycle on,
    every reference edge comes `step` seconds early. The PFD is ideal and the divider has no delay,
    so the errors are those of the small-signal loop alone.
    """
    r1, c1, c2, r3, c3 = (values[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    if min(r1, c1, c2, r3, c3, current, gain) <= 0 or cycles <= step_cycle or divide < 1:
        raise measure.MeasureError("step response needs positive loop values and a step inside the run")
    period = 1.0 / reference_hz
    nominal = divide * reference_hz
    reference = [index * period - (step if index >= step_cycle else 0.0) for index in range(cycles)]
    zero = pump = control = 0.0
    phase = 0.0
    feedback = []
    time = -0.5 * period
    up_since = down_since = None
    stop = reference[-1] + 0.5 * period
    next_reference = 0
    while time < stop:
        end = time + time_step
        events = []
        if next_reference < cycles and reference[next_reference] < end:
            events.append((reference[next_reference], "ref"))
        rate = nominal + gain * control
        target = (len(feedback)) * divide
        total = nominal * time + phase
        if total + rate * time_step >= target:
            events.append((time + (target - total) / rate, "fb"))
        on_time = 0.0
        cursor = time
        for moment, kind in sorted(events):
            moment = min(max(moment, time), end)
            if up_since is not None:
                on_time += moment - cursor
            if down_since is not None:
                on_time -= moment - cursor
            cursor = moment
            if kind == "ref":
                next_reference += 1
                if down_since is not None:
                    down_since = None
                else:
                    up_since = moment
            else:
                feedback.append(moment)
                if up_since is not None:
                    up_since = None
                else:
                    down_since = moment
        if up_since is not None:
            on_time += end - cursor
        if down_since is not None:
            on_time -= end - cursor

        # filter by Heun's rule, pump charge spread over the step
        drive = current * on_time / time_step

        def slope(zero_v, pump_v, control_v):
            into_zero = (pump_v - zero_v) / r1
            into_control = (pump_v - control_v) / r3
            return into_zero / c1, (drive - into_zero - into_control) / c2, into_control / c3

        first = slope(zero, pump, control)
        guess = (zero + first[0] * time_step, pump + first[1] * time_step, control + first[2] * time_step)
        second = slope(*guess)
        previous_control = control
        zero += 0.5 * (first[0] + second[0]) * time_step
        pump += 0.5 * (first[1] + second[1]) * time_step
        control += 0.5 * (first[2] + second[2]) * time_step
        phase += gain * 0.5 * (previous_control + control) * time_step
        time = end
    if len(feedback) < cycles:
        raise measure.MeasureError("the model lost feedback edges")
    return [feedback[index] - reference[index] for index in range(cycles)]


def started_response(values, current, gain, divide, reference_hz, cycles, initial, step_cycle, step,
                     time_step=1e-12):
    """step_response of a loop whose feedback starts `initial` seconds after the reference.

    The start error is a reference step at edge 0, added to the later step by superposition, so a
    transistor run that starts slightly out of lock can be compared edge for edge.
    """
    stepped = step_response(values, current, gain, divide, reference_hz, cycles, step_cycle, step, time_step)
    if initial == 0:
        return stepped
    start = step_response(values, current, gain, divide, reference_hz, cycles, 0, initial, time_step)
    return [first + second for first, second in zip(start, stepped)]


def agreement_pct(measured, model):
    """Largest difference between two responses as a percentage of the model's largest excursion."""
    if len(measured) != len(model) or not model:
        raise measure.MeasureError("agreement needs two responses of equal, non-zero length")
    excursion = max(abs(value) for value in model)
    if excursion <= 0:
        raise measure.MeasureError("the model does not move")
    return 100.0 * max(abs(a - b) for a, b in zip(measured, model)) / excursion
