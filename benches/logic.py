#!/usr/bin/env python3
"""Closed-loop logic bench: every case of the model testbench around the logic, and the logic's reset test."""

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import simulate  # noqa: E402

TYPICAL = "typ_1p20V_25C"
CORNERS = (TYPICAL, "slow_1p14V_125C", "fast_1p26V_m40C")
START_PHASES = range(8)

# slow transistors, -40 C, 1.14 V and wcs passives, where the tail bias settles slowest after power-up
CROSSING = "ss_1p14V_m40C_wcs"
# the lock time given to a power-up case that did not lock
NO_LOCK_US = 60.0


def cases():
    """(label, case, parameter corner, plusargs) of every run."""
    runs = []
    for corner in CORNERS:
        for ratio in (16, 20):
            runs.append((f"lock N={ratio} {corner}", "lock", corner, {"divide": ratio}))
    runs += [
        ("target above the fastest band", "cal_above", TYPICAL, {"ref_frequency": 100e6, "divide": 20}),
        ("target below the slowest band", "cal_below", TYPICAL, {"ref_frequency": 30e6, "divide": 16}),
        ("mon_clk stopped", "mon_stopped", TYPICAL, {}),
        ("monitor count 2 % high while locked", "mon_offset", TYPICAL, {}),
        ("ref_clk stopped", "ref_stopped", TYPICAL, {}),
        ("change of N while locked", "divide_change", TYPICAL, {}),
    ]
    for ratio in (16, 20):
        for start in START_PHASES:
            runs.append((f"band edge N={ratio} counter phase {start}", "band_edge", TYPICAL,
                         {"divide": ratio, "start_phase": start}))
    runs += [
        ("walk stops on the change of sign N=16", "walk", TYPICAL, {"divide": 16, "start_phase": 3}),
        ("walk stops on the change of sign N=20", "walk", TYPICAL, {"divide": 20}),
        ("ring started 0.988 us after enable", "bias_late", TYPICAL, {}),
        ("ring stopped through the bias wait", "bias_no_count", TYPICAL, {}),
        ("pump code steps with the band", "code_step", TYPICAL, {"temperature_ramp": 2}),
    ]
    runs += [
        ("fast end stop while heating", "end_fast", TYPICAL, {"temperature_ramp": 1}),
        ("slow end stop while cooling", "end_slow", TYPICAL, {"temperature_ramp": 1}),
        ("temperature ramp", "drift", TYPICAL, {"temperature_ramp": 1}),
    ]
    table = simulate.bias_table(ROOT / "model" / "params" / CROSSING)
    for ratio in (16, 20):
        runs.append((f"power-up N={ratio} {CROSSING}", "power_up", CROSSING, {"divide": ratio, **table}))
    return runs


def power_up_worst(results):
    """Slowest lock of the power-up cases, NO_LOCK_US for one that did not lock or ended in cal_fail."""
    if not results:
        raise simulate.SimulationError("no power-up case ran")
    times = []
    for figures in results:
        if "lock_us" not in figures or "cal_fail" not in figures:
            raise simulate.SimulationError("a power-up case printed no lock_us or cal_fail")
        times.append(NO_LOCK_US if figures["cal_fail"] else min(figures["lock_us"], NO_LOCK_US))
    return max(times)


def reset_test(folder):
    """The logic's reset test in Icarus; returns its count of unknown outputs."""
    binary = folder / "reset_test.vvp"
    sources = [ROOT / "rtl" / "tests" / "reset_test.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise simulate.SimulationError("reset test does not compile:\n" + built.stdout + built.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300, cwd=folder)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)\s*$", ran.stdout, re.M)
    if ran.returncode != 0 or len(found) != 1:
        raise simulate.SimulationError("reset test gave no single reset_unknowns line")
    return int(found[0])


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    if header and not pathlib.Path(header).is_file():
        print(f"SIGNOFF_HEADER names a missing file: {header}", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = simulate.LoopBench(folder / "loop")

    failures = 0
    runs = 0
    misses = []
    worst_edge = 0.0
    powered = []
    try:
        for index, (label, case, corner, plusargs) in enumerate(cases()):
            parameters = ROOT / "model" / "params" / corner
            try:
                figures = bench.run(case, parameters, plusargs, log_name=f"{index:02d}_{case}.log")
            except simulate.CheckFailure as failure:
                figures = failure.figures
                failed = max(1, int(figures.get("checks_failed", 0)), len(failure.failures))
                failures += failed
                misses.append(label)
                for line in failure.failures:
                    print(f"  {label}: {line}")
            runs += 1
            shown = ", ".join(f"{name} {value:g}" for name, value in figures.items()
                              if name not in ("checks", "checks_failed"))
            print(f"case {label}: {shown}")
            if case == "band_edge" and "lock_us" in figures:
                worst_edge = max(worst_edge, figures["lock_us"])
            if case == "power_up":
                powered.append(figures)
        unknowns = reset_test(folder)
        power_up_lock = power_up_worst(powered)
    except (simulate.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: run could not complete: {error}", file=sys.stderr)
        return 1

    print(f"band edge with the counter phase swept: worst lock {worst_edge:g} us")
    print(f"cases missed: {', '.join(misses) if misses else 'none'}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu seconds: {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {runs}")
    print(f"reset_unknowns = {unknowns}")
    print(f"powerup_lock_us = {power_up_lock:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
