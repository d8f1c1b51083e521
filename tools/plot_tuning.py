#!/usr/bin/env python3
"""Tuning curves of the three corners from the tune bench's band tables of a signoff run, and of a second\nrun beside it."""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import measure  # noqa: E402
import tuning  # noqa: E402

CORNERS = ("typ_1p20V_25C", "slow_1p14V_125C", "fast_1p26V_m40C")
COLOURS = {"typ_1p20V_25C": "tab:blue", "slow_1p14V_125C": "tab:red", "fast_1p26V_m40C": "tab:green"}
TARGETS_GHZ = (0.80, 1.00)


def table_path(run, corner):
    """Where signoff leaves the tune bench's run folder of one corner."""
    return os.path.join(run, "spec", "tune", corner, tuning.BAND_TABLE)


def read_run(run, corners=CORNERS):
    """Band tables of every corner of one run; they must all name the same commit."""
    tables = {}
    for corner in corners:
        table = tuning.read_band_table(table_path(run, corner))
        if table["corner"] != corner:
            raise measure.MeasureError(f"{table_path(run, corner)} names corner {table['corner']}")
        tables[corner] = table
    commits = {table["commit"] for table in tables.values()}
    if len(commits) != 1:
        raise measure.MeasureError("the corners ran on different commits: " + ", ".join(sorted(commits)))
    if "unknown" in commits:
        raise measure.MeasureError("the band tables do not name their commit")
    return tables


def draw(axes, tables, title):
    for corner, table in tables.items():
        bands = range(len(table["low"]))
        low = [value / 1e9 for value in table["low"]]
        high = [value / 1e9 for value in table["high"]]
        colour = COLOURS.get(corner)
        axes.fill_between(bands, low, high, color=colour, alpha=0.25, linewidth=0)
        axes.plot(bands, low, ".", color=colour, markersize=3, label=f"{corner}, {table['window'][0]:.2f} V end")
        axes.plot(bands, high, "^", color=colour, markersize=2.5, label=f"{corner}, {table['window'][1]:.2f} V end")
    for target in TARGETS_GHZ:
        axes.axhline(target, color="black", linewidth=0.8, linestyle="--")
        axes.text(63.5, target, f" {target:.2f} GHz", fontsize=7, va="center")
    commit = next(iter(tables.values()))["commit"]
    axes.set_title(f"{title}, tune bench at commit {commit}", fontsize=8)
    axes.set_xlabel("band, b[5:0]")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_xlim(-1, 70)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="upper right", ncol=1)


def plot(runs, path):
    """runs: (tables, title) pairs, one panel each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, panels = pyplot.subplots(1, len(runs), figsize=(6.4 * len(runs), 4.4), dpi=90, sharey=True,
                                     squeeze=False)
    for axes, (tables, title) in zip(panels[0], runs):
        draw(axes, tables, title)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="tuning curves from a signoff run's tune band tables")
    parser.add_argument("run", help="output folder of the signoff run, for example build/signoff/anitri")
    parser.add_argument("--title", default="extracted core")
    parser.add_argument("--beside", help="a second run's folder, drawn in a panel of its own")
    parser.add_argument("--beside-title", default="schematic with estimated wire loads")
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "plots", "tuning_curves.png"))
    arguments = parser.parse_args()
    try:
        runs = [(read_run(arguments.run), arguments.title)]
        if arguments.beside:
            runs.append((read_run(arguments.beside), arguments.beside_title))
    except measure.MeasureError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.plot)), exist_ok=True)
    plot(runs, arguments.plot)
    print(f"wrote {arguments.plot}")


if __name__ == "__main__":
    main()
