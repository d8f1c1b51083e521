#!/usr/bin/env python3
"""Runs one case of the closed-loop testbench (model/tests/loop_tb.sv) in Icarus and returns its figures."""

import math
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "model" / "tests" / "loop_tb.sv"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^(ASSERTION FAILED|ERROR|FATAL)\b")

# figures that every case must print, and those of each case
COMMON = ("checks", "checks_failed")
EXPECTED = {
    "lock": ("lock_us", "band", "code", "frequency_error_ppm", "release_to_100ppm_us", "release_to_flag_us"),
    "cal_above": ("cal_fail", "band"),
    "cal_below": ("cal_fail", "band"),
    "mon_stopped": ("alarm_us",),
    "mon_offset": ("loss_us", "loss_flag"),
    "ref_stopped": ("alarm_us", "ref_lost"),
    "divide_change": ("relock_us", "frequency_error_ppm"),
    "band_edge": ("edge_found",),
    "walk": ("edge_found", "walk_decisions", "walk_sign_change", "walk_after_sign"),
    "bias_late": ("bias_counts", "bias_wait_us", "cal_fail", "lock_us"),
    "bias_no_count": ("bias_counts", "bias_wait_us", "cal_fail"),
    "code_step": ("band_steps", "code_checks", "code_misses", "code_lowest", "code_highest"),
    "end_fast": ("band", "end_flag"),
    "end_slow": ("band", "end_flag"),
    "drift": ("drift_slips", "drift_lost", "drift_recover_us", "drift_code_misses"),
    "power_up": ("lock_us", "cal_fail", "band", "code"),
}


class SimulationError(RuntimeError):
    """A run that could not complete: compile error, crash, time-out, missing or garbled figure."""


class CheckFailure(SimulationError):
    """A run that completed with failed checks; its figures and failure lines are kept."""

    def __init__(self, message, figures, failures):
        super().__init__(message)
        self.figures = figures
        self.failures = failures


def parse_figures(text):
    """Figures printed as 'name = number', and the failure lines. A figure that is not a number fails."""
    figures = {}
    failures = []
    for line in text.splitlines():
        if FAILURE.match(line.strip()):
            failures.append(line.strip())
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {line.strip()!r}") from None
        if math.isnan(number):
            raise SimulationError(f"figure {name} is not a number: {line.strip()!r}")
        figures[name] = number
    return figures, failures


def read_parameters(folder):
    """Plusargs of one parameter folder: plusargs.txt lines '+name=value' and the oscillator table."""
    folder = pathlib.Path(folder).resolve()
    listing = folder / "plusargs.txt"
    table = folder / "osc_table.txt"
    if not listing.is_file() or not table.is_file():
        raise SimulationError(f"{folder} lacks plusargs.txt or osc_table.txt")
    plusargs = []
    for number, line in enumerate(listing.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.match(r"^\+([A-Za-z_][A-Za-z0-9_]*)=(\S+)$", line)
        if not match:
            raise SimulationError(f"{listing}:{number}: not a '+name=value' line: {line!r}")
        try:
            float(match.group(2))
        except ValueError:
            raise SimulationError(f"{listing}:{number}: value is not a number: {line!r}") from None
        plusargs.append(line)
    plusargs.append(f"+osc_table={table}")
    return plusargs


def bias_table(folder):
    """The plusarg that puts one folder's tail bias table under the oscillator. Only the power-up cases
    take it, because every other case starts with the bias settled."""
    table = pathlib.Path(folder).resolve() / "bias_table.txt"
    if not table.is_file():
        raise SimulationError(f"{pathlib.Path(folder)} lacks bias_table.txt")
    return {"bias_table": str(table)}


# parameters of the logic that a set gives, taken at compile time; plusarg name and testbench parameter
COMPILED = {"base_capacitance": "BASE_CAPACITANCE"}


def compiled_parameters(folder):
    """The compile-time parameters of one parameter folder, as {testbench parameter: value}."""
    values = {}
    for item in read_parameters(folder):
        name, _, value = item[1:].partition("=")
        if name in COMPILED:
            values[COMPILED[name]] = float(value)
    missing = sorted(set(COMPILED) - {name for name, key in COMPILED.items() if key in values})
    if missing:
        raise SimulationError(f"{pathlib.Path(folder) / 'plusargs.txt'} gives no {', '.join(missing)}")
    return values


def format_plusargs(extra):
    if not extra:
        return []
    if isinstance(extra, dict):
        return [f"+{name}={value}" for name, value in extra.items()]
    return [item if item.startswith("+") else "+" + item for item in extra]


class LoopBench:
    """One run folder: the testbench is compiled once into it and reused by every case run there."""

    def __init__(self, folder, sources=None):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.sources = sources
        self.binaries = {}
        self.lock = threading.Lock()

    def compile(self, parameters):
        """The testbench built with the compile-time parameters of one set, once for each distinct set."""
        values = compiled_parameters(parameters)
        key = tuple(sorted(values.items()))
        with self.lock:
            if key in self.binaries:
                return self.binaries[key]
            sources = self.sources or ([TESTBENCH] + sorted((ROOT / "model").glob("*.sv"))
                                       + sorted((ROOT / "rtl").glob("*.sv")))
            binary = self.folder / f"loop_tb_{len(self.binaries)}.vvp"
            overrides = [f"-Ploop_tb.{name}={value!r}" for name, value in key]
            result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + overrides
                                    + [str(s) for s in sources], capture_output=True, text=True)
            (self.folder / f"compile_{len(self.binaries)}.log").write_text(
                " ".join(overrides) + "\n" + result.stdout + result.stderr)
            if result.returncode != 0 or not binary.is_file():
                raise SimulationError("testbench does not compile:\n" + result.stdout + result.stderr)
            self.binaries[key] = binary
            return binary

    def run(self, case, parameters, plusargs=None, timeout=900, expect=None, log_name=None):
        binary = self.compile(parameters)
        # the first match of a plusarg wins, so the extra ones go ahead of the parameter set
        arguments = [f"+case={case}"] + format_plusargs(plusargs) + read_parameters(parameters)
        log = self.folder / (log_name or f"{case}.log")
        try:
            result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True,
                                    text=True, timeout=timeout, cwd=self.folder)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"case {case} timed out after {timeout} s") from None
        text = result.stdout + result.stderr
        log.write_text(" ".join(arguments) + "\n" + text)
        figures, failures = parse_figures(text)
        if result.returncode != 0:
            raise SimulationError(f"case {case} exited with {result.returncode}:\n" + "\n".join(failures or text.splitlines()[-5:]))
        wanted = tuple(expect) if expect is not None else EXPECTED.get(case, ())
        missing = [name for name in COMMON + wanted if name not in figures]
        if missing:
            raise SimulationError(f"case {case} printed no {', '.join(missing)}")
        if failures or figures["checks_failed"] != 0:
            raise CheckFailure(f"case {case}: " + "; ".join(failures or ["checks failed"]), figures, failures)
        return figures


def simulate(case, parameters, plusargs=None, folder="build/model/run", timeout=900):
    """Compiles into its own folder and runs one case."""
    return LoopBench(folder).run(case, parameters, plusargs, timeout)


def main(argv):
    if len(argv) < 4:
        print("usage: simulate.py CASE PARAMETER_FOLDER RUN_FOLDER [+name=value ...]", file=sys.stderr)
        return 2
    try:
        figures = simulate(argv[1], argv[2], argv[4:], argv[3])
    except CheckFailure as failure:
        figures = failure.figures
        for line in failure.failures:
            print(line)
        status = 1
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 2
    else:
        status = 0
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
