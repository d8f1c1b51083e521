"""Figures of a band step in the locked loop: relock time, peak edge error and slips."""
import measure


def step_time(time, stepped, level=0.5):
    """First moment the bank's step signal crosses level, rising."""
    found = measure.crossings(time, stepped, level, rising=True)
    if not found:
        raise measure.MeasureError("the bank never stepped")
    return found[0]


def relock_time(time, error_pct, since, limit_pct):
    """Time from `since` to the last moment the frequency error lies outside +-limit_pct.

    The error must be inside at the end of the data, or the loop has not relocked and the figure
    does not exist. An error that never leaves the limit after `since` gives zero."""
    if len(time) != len(error_pct) or len(time) < 2:
        raise measure.MeasureError("relock time needs two equal vectors of two points or more")
    if not time[0] <= since < time[-1]:
        raise measure.MeasureError("the step lies outside the data")
    if abs(error_pct[-1]) >= limit_pct:
        raise measure.MeasureError(f"the frequency is {error_pct[-1]:.3f} % off at the end, not back within "
                                   f"{limit_pct} %")
    last = since
    for level in (limit_pct, -limit_pct):
        for moment in measure.crossings(time, error_pct, level, rising=level < 0):
            last = max(last, moment)
    return last - since


def peak_error(reference, errors, since):
    """Largest edge error, signed, over the reference edges after `since`."""
    chosen = [error for edge, error in zip(reference, errors) if edge > since]
    if not chosen or len(reference) != len(errors):
        raise measure.MeasureError("no reference edge after the step")
    return max(chosen, key=abs)


def slipped(reference, feedback):
    """True when the feedback edge nearest each reference edge does not advance by exactly one edge
    from one reference edge to the next, so a cycle was lost or gained."""
    if len(reference) < 2 or len(feedback) < 2:
        raise measure.MeasureError("slips need two reference and two feedback edges or more")
    nearest = [min(range(len(feedback)), key=lambda index: abs(feedback[index] - edge)) for edge in reference]
    return any(later - earlier != 1 for earlier, later in zip(nearest, nearest[1:]))
