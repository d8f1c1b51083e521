"""The settling run's edge error and vctrl at each reference edge, as a table beside the run."""
import measure

NAME = "lock_transient.txt"


def sample(time, value, moments):
    """value at each of the moments, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise measure.MeasureError("sampling needs two equal vectors of two points or more")
    found, index = [], 1
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise measure.MeasureError(f"{moment:.4e} s lies outside the data")
        while time[index] < moment:
            index += 1
        left, right = time[index - 1], time[index]
        share = 0.0 if right == left else (moment - left) / (right - left)
        found.append(value[index - 1] + share * (value[index] - value[index - 1]))
    return found


def write(path, commit, corner, reference, errors, controls):
    """One row for each reference edge: time from the first edge, edge error and vctrl."""
    if not reference or len(reference) != len(errors) or len(reference) != len(controls):
        raise measure.MeasureError("a lock transient needs one error and one vctrl for each reference edge")
    lines = [f"# commit {commit}", f"# corner {corner}", "# bench loop, settling run",
             "# time_ns edge_error_ns vctrl_v"]
    lines += [f"{(edge - reference[0]) * 1e9:.3f} {error * 1e9:.5f} {volts:.5f}"
              for edge, error, volts in zip(reference, errors, controls)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(path):
    """The commit, corner and columns (ns, ns, V) of a lock transient table."""
    header, found = measure.read_headed(path, ("commit", "corner"), 3)
    rows = []
    for number, fields in found:
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: {error}") from error
    header = {name: values[0] for name, values in header.items()}
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: {len(rows)} rows, need two or more")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise measure.MeasureError(f"{path}: time does not rise")
    return {"commit": header["commit"], "corner": header["corner"], "time_ns": [row[0] for row in rows],
            "error_ns": [row[1] for row in rows], "vctrl_v": [row[2] for row in rows]}
