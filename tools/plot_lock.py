#!/usr/bin/env python3
"""Lock transient of the loop bench's settling run: edge error and vctrl at each reference edge."""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import lock_transient  # noqa: E402
import measure  # noqa: E402

LOCK_NS = 0.5


def table_path(run, corner):
    """Where signoff leaves the loop bench's settling run of one corner."""
    return os.path.join(run, "spec", "loop", corner, "settle", lock_transient.NAME)


def read_run(run, corner):
    path = table_path(run, corner)
    table = lock_transient.read(path)
    if table["corner"] != corner:
        raise measure.MeasureError(f"{path} names corner {table['corner']}")
    if table["commit"] == "unknown":
        raise measure.MeasureError(f"{path} does not name its commit")
    return table


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (error_axes, control_axes) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    time_us = [value / 1e3 for value in table["time_ns"]]
    error_axes.plot(time_us, table["error_ns"], ".-", color="tab:blue", markersize=3, linewidth=0.8)
    for level in (LOCK_NS, -LOCK_NS):
        error_axes.axhline(level, color="black", linewidth=0.8, linestyle="--")
    error_axes.set_ylabel("feedback - reference (ns)")
    error_axes.grid(True, linewidth=0.3)
    control_axes.plot(time_us, table["vctrl_v"], ".-", color="tab:red", markersize=3, linewidth=0.8)
    control_axes.set_ylabel("vctrl at the edge (V)")
    control_axes.set_xlabel("time from the first reference edge (us)")
    control_axes.grid(True, linewidth=0.3)
    error_axes.set_title(f"Lock transient, loop bench settling run, {table['corner']}, commit {table['commit']}\n"
                         "schematic PFD, pump, filter, comparators and bias, behavioural oscillator and divider",
                         fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="lock transient from a signoff run's loop bench")
    parser.add_argument("run", help="output folder of the signoff run, for example build/signoff/anitri")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "plots", "lock_transient.png"))
    arguments = parser.parse_args()
    try:
        table = read_run(arguments.run, arguments.corner)
    except measure.MeasureError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.plot)), exist_ok=True)
    plot(table, arguments.plot)
    print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    main()
