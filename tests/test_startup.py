import math
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import ring_start  # noqa: E402
import spice  # noqa: E402
import startup  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COLUMNS = len(startup.RING_PROBES)
CELLS = os.path.join(CASES, "startup_cells.spice")


def good():
    return measure.read_table(os.path.join(CASES, "startup_good.dat"), COLUMNS)


def ramp(time, columns, drift=0.0):
    edges_a, edges_b, found = startup.ramp_cycles(time, columns)
    return startup.ramp_figures(edges_a, edges_b, found, time[-1], drift)


def two_rings(lag_deg, period=1e-9, stop=40e-9, step=10e-12):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    first = [math.sin(2 * math.pi * moment / period) for moment in time]
    second = [math.sin(2 * math.pi * moment / period - math.radians(lag_deg)) for moment in time]
    return time, first, second


def stepped_rings(periods, lag_deg=30.0, step=20e-12, skip=None):
    """Ring a and ring b as wrdata columns, with the period of ring a given at each moment by
    periods(moment) and both rings held for the cycle that starts at or after skip."""
    windows = startup.gain_windows()
    stop = windows[-1][1] * 1e-9
    time, phase, ring_a, ring_b = [], 0.0, [], []
    held_from = None
    for index in range(int(round(stop / step)) + 1):
        moment = index * step
        if skip is not None and held_from is None and moment >= skip and math.sin(phase) < 0 <= math.sin(
                phase + 2 * math.pi * step / periods(moment)):
            held_from = moment
        held = held_from is not None and moment < held_from + periods(moment)
        if not held:
            phase += 2 * math.pi * step / periods(moment)
        time.append(moment)
        ring_a.append(math.sin(phase))
        ring_b.append(math.sin(phase - math.radians(lag_deg)))
    half = [0.6] * len(time)
    columns = [[0.6 + value / 2 for value in ring_a], [0.6 - value / 2 for value in ring_a],
               [0.6 + value / 2 for value in ring_b], [0.6 - value / 2 for value in ring_b]]
    return time, columns, half


def step_periods(base, stepped):
    (_, up), (_, down), _ = startup.gain_windows()
    return lambda moment: stepped if up * 1e-9 <= moment < down * 1e-9 else base


def opening_table(vdd=1.2, step_mv=-0.1, creep_mv=1.0):
    """Timer at vdd falling through vdd / 2 at 3.05 us, vbn_ring creeping up by creep_mv with a 0.2 us
    time constant from 1 us, and a step of step_mv at 3.0 us."""
    time = [index * 5e-9 for index in range(int(round(3.2e-6 / 5e-9)) + 1)]
    timer = [vdd if moment < 3.0e-6 else max(0.0, vdd * (1 - (moment - 3.0e-6) / 0.1e-6)) for moment in time]
    vbn_ring = [0.40 + creep_mv * 1e-3 * (1 - math.exp(-max(0.0, moment - 1e-6) / 0.2e-6))
                + (step_mv * 1e-3 if moment >= 3.0e-6 else 0.0) for moment in time]
    return time, [timer, [0.41] * len(time), vbn_ring, [vdd] * len(time)]


class Ramp(unittest.TestCase):
    def test_known_start(self):
        found = ramp(*good())
        self.assertGreaterEqual(found["startup_us"], 0.39)
        self.assertLessEqual(found["startup_us"], 0.43)
        self.assertAlmostEqual(found["mode_deg"], 30.0, delta=1.0)
        self.assertAlmostEqual(3e-9 / found["period"], 0.12, delta=0.001)
        self.assertAlmostEqual(found["swing"], 1.6, delta=0.03)

    def test_drift_narrows_the_tolerance_either_sign(self):
        time, columns = good()
        plain = ramp(time, columns)["startup_us"]
        for drift in (0.005, -0.005):
            with self.subTest(drift=drift):
                later = ramp(time, columns, drift)["startup_us"]
                self.assertGreater(later - plain, 0.05)
                self.assertLess(later - plain, 0.1)
        with self.assertRaises(measure.MeasureError):
            ramp(time, columns, 0.01)

    def test_wrong_mode_reads_210(self):
        time, columns = good()
        columns[2], columns[3] = columns[3], columns[2]
        self.assertAlmostEqual(ramp(time, columns)["mode_deg"], 210.0, delta=1.0)

    def test_ring_that_never_starts_fails(self):
        time, columns = good()
        for index in range(4):
            columns[index] = [0.6] * len(time)
        with self.assertRaises(measure.MeasureError):
            ramp(time, columns)

    def test_run_stopped_early_fails(self):
        time, columns = good()
        kept = next(index for index, moment in enumerate(time) if moment > (startup.RING_STOP_US - 0.05) * 1e-6)
        with self.assertRaises(measure.MeasureError):
            ramp(time[:kept], [column[:kept] for column in columns])

    def test_reference_start(self):
        found = [(index * 1e-9, 1e-9, 1.0) for index in range(30)]
        self.assertAlmostEqual(startup.reference_start(found, 30e-9), 10e-9)
        self.assertAlmostEqual(startup.reference_start(found, 29.5e-9), 9e-9)
        with self.assertRaises(measure.MeasureError):
            startup.reference_start(found[:10], 30e-9)

    def test_bad_tables_fail(self):
        for name in ("startup_garbled.dat", "startup_missing.dat", "table_good.dat"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name), COLUMNS)


class Opening(unittest.TestCase):
    def test_known_opening_drift_and_step(self):
        time, columns = opening_table()
        found = startup.opening_figures(time, columns, 1.2, 1.2e-6)
        self.assertAlmostEqual(found["opened"], 3.05e-6, delta=5e-9)
        creep_left = 1e-3 * math.exp(-0.2e-6 / 0.2e-6)
        self.assertAlmostEqual(found["drift"], creep_left, delta=0.02e-3)
        self.assertAlmostEqual(found["step"], -0.1e-3, delta=0.01e-3)

    def test_step_sign_and_largest_move(self):
        time, columns = opening_table(step_mv=-2.0, creep_mv=0.5)
        found = startup.opening_figures(time, columns, 1.2, 1.2e-6)
        self.assertLess(found["drift"], -1.5e-3)
        self.assertAlmostEqual(found["step"], -2.0e-3, delta=0.01e-3)

    def test_opening_before_the_ramp_run_ends_fails(self):
        time, columns = opening_table()
        with self.assertRaises(measure.MeasureError):
            startup.opening_figures(time, columns, 1.2, 2.5e-6)

    def test_timer_that_never_falls_fails(self):
        time, columns = opening_table()
        columns[0] = [1.2] * len(time)
        with self.assertRaises(measure.MeasureError):
            startup.opening_figures(time, columns, 1.2, 1.2e-6)


class Gain(unittest.TestCase):
    def test_known_gain_both_signs(self):
        for stepped, sign in ((3.96e-9, 1), (4.04e-9, -1)):
            with self.subTest(stepped=stepped):
                time, columns, _ = stepped_rings(step_periods(4e-9, stepped))
                found = startup.gain_figures(time, columns)
                expected = (4e-9 / stepped - 1) / (startup.STEP_MV * 1e-3)
                self.assertAlmostEqual(found["gain_per_v"], expected, delta=0.03 * abs(expected))
                self.assertEqual(math.copysign(1, found["gain_per_v"]), sign)
                self.assertEqual(found["odd_cycles"], 0)
                self.assertAlmostEqual(found["mode_deg"], 30.0, delta=1.0)

    def test_lost_cycle_counts(self):
        (_, up), _, _ = startup.gain_windows()
        time, columns, _ = stepped_rings(step_periods(4e-9, 3.96e-9), skip=(up + 2) * 1e-9)
        self.assertGreaterEqual(startup.gain_figures(time, columns)["odd_cycles"], 1)

    def test_stopped_ring_fails(self):
        time, columns, half = stepped_rings(step_periods(4e-9, 3.96e-9))
        with self.assertRaises(measure.MeasureError):
            startup.gain_figures(time, [half] * 4)


class Combined(unittest.TestCase):
    def test_figures_scale_the_opening_by_the_gain(self):
        ramp_time, ramp_columns = good()
        stretch = 2.5e-6 / 3.2e-6
        time, columns = opening_table(step_mv=-0.2, creep_mv=0.1)
        opening = ([moment / stretch for moment in time], columns)
        gain_time, gain_columns, _ = stepped_rings(step_periods(4e-9, 3.96e-9))
        found = dict(startup.figures((ramp_time, ramp_columns), opening, (gain_time, gain_columns), 1.2))
        gain = (4e-9 / 3.96e-9 - 1) / 2e-3
        self.assertAlmostEqual(found["tail_gain_pct_per_mv"], 0.1 * gain, delta=0.003 * gain)
        self.assertAlmostEqual(found["bypass_step_pct"], 100 * gain * -0.2e-3, delta=0.003)
        self.assertAlmostEqual(found["bias_drift_pct"], 100 * gain * found["bias_drift_mv"] * 1e-3, delta=1e-6)
        self.assertAlmostEqual(found["mode_deg"], 30.0, delta=1.0)


class Cells(unittest.TestCase):
    def test_tail_cell(self):
        lines = ring_start.tail_cell(CELLS)
        self.assertEqual(lines[0], ".subckt ring_stage_tail drain vbn vss")
        self.assertEqual(lines[1:-1], ["XMT drain vbn vss vss sg13_lv_nmos w=72u l=1u ng=36 m=1"])

    def test_tails_of_a_drawn_core(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "core.spice")
            with open(path, "w") as handle:
                handle.write(".subckt oscillator_core ring000 vbn vss\n"
                             "XM1 tail_a vbn vss vss sg13_lv_nmos w=72u ng=36 l=1u\n"
                             "XM2 vss vbn tail_b vss sg13_lv_nmos w=72u ng=36 l=1u\n"
                             "XM3 ring000 ring000 tail_a vss sg13_lv_nmos w=36u ng=18 l=0.4u\n.ends\n")
            lines = ring_start.tail_cell(path, "oscillator_core", tails=2)
            self.assertEqual(lines[0], ".subckt oscillator_core_tail drain vbn vss")
            self.assertEqual([line.split()[1] for line in lines[1:-1]], ["drain", "drain"])
            with self.assertRaises(measure.MeasureError):
                ring_start.tail_cell(path, "oscillator_core", tails=1)

    def test_split_or_missing_tail_fails(self):
        for cell in ("ring_stage_split", "ring_stage_floating", "absent"):
            with self.subTest(cell=cell), self.assertRaises(measure.MeasureError):
                ring_start.tail_cell(CELLS, cell)

    def test_amplifier_without_its_output_stage(self):
        lines = ring_start.without_output(CELLS)
        self.assertEqual(lines[0], ".subckt swing_amplifier_input in vdd vss")
        names = [line.split()[0] for line in lines[1:-1]]
        self.assertEqual(names, ["XCC1", "XRF1", "XMPA", "XMNA", "XCC2", "XRF2", "XMPM", "XMNM"])
        with self.assertRaises(measure.MeasureError):
            ring_start.without_output(CELLS, pin="nowhere")

    def test_cut_level(self):
        lines = ring_start.cut_level(CELLS, "level_case", CELLS)
        self.assertEqual(lines[0], ".subckt level_case_cut in out vdd vss")
        self.assertIn("xamp0 in vdd vss swing_amplifier_input", lines)
        self.assertIn("xamp1 mid vdd vss swing_amplifier_input", lines)
        self.assertIn("xw mid vss cparasitic c=5f", lines)
        with self.assertRaises(measure.MeasureError):
            ring_start.cut_level(CELLS, "ring_stage", CELLS)
        with self.assertRaises(measure.MeasureError):
            ring_start.cut_level(os.path.join(CASES, "missing.spice"), "level_case", CELLS)

    def test_value_at(self):
        time = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(ring_start.value_at(time, [0.0, 2.0, 0.0], 0.25), 0.5)
        self.assertAlmostEqual(ring_start.value_at(time, [0.0, 2.0, 0.0], 1.5), 1.0)
        with self.assertRaises(measure.MeasureError):
            ring_start.value_at(time, [0.0, 2.0, 0.0], 2.5)


class StopNotes(unittest.TestCase):
    """spice.run on a stand-in ngspice that prints the given log lines and exits with the given code."""

    def run_with(self, lines, code=0, expected=ring_start.STOPS):
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, "ngspice")
            with open(program, "w") as handle:
                handle.write("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {code}\n")
            os.chmod(program, os.stat(program).st_mode | stat.S_IXUSR)
            path = folder + os.pathsep + os.environ.get("PATH", "")
            with mock.patch.dict(os.environ, {"PATH": path}), \
                    mock.patch.object(spice, "prepare", lambda place: os.makedirs(place, exist_ok=True)):
                return spice.run(os.path.join(folder, "run"), "deck", "title\n.end\n", expected)

    def test_own_stops_pass_only_when_expected(self):
        notes = ["7 : condition met: stop  when time > 6e-06", "doAnalyses: pause requested", "",
                 "simulation interrupted"]
        self.assertIn("simulation interrupted", self.run_with(notes))
        with self.assertRaises(spice.SpiceError):
            self.run_with(notes, expected=None)

    def test_errors_still_fail(self):
        for lines, code in ((["simulation interrupted", "error: bypass timer not lifted by the supply"], 0),
                            (["timestep too small"], 0), (["simulation interrupted"], 1)):
            with self.subTest(lines=lines, code=code), self.assertRaises(spice.SpiceError):
                self.run_with(lines, code)


class Mode(unittest.TestCase):
    def test_lag_known_and_both_orders(self):
        for lag in (30.0, 330.0, 210.0):
            with self.subTest(lag=lag):
                time, first, second = two_rings(lag)
                edges_a = ring_start.rising_edges(time, first, 0.05)
                edges_b = ring_start.rising_edges(time, second, 0.05)
                lags = ring_start.lags(edges_a, edges_b, 0.0, time[-1])
                self.assertAlmostEqual(ring_start.worst_lag(lags), lag, delta=0.5)
                self.assertEqual(len(lags), 38)

    def test_worst_lag_either_order(self):
        self.assertEqual(ring_start.worst_lag([29.0, 36.0, 31.0]), 36.0)
        self.assertEqual(ring_start.worst_lag([36.0, 29.0, 31.0]), 36.0)
        self.assertEqual(ring_start.worst_lag([31.0, 22.0, 35.0]), 22.0)
        with self.assertRaises(measure.MeasureError):
            ring_start.worst_lag([])

    def test_two_edges_in_a_cycle_fail(self):
        time, first, second = two_rings(30.0)
        edges_a = ring_start.rising_edges(time, first, 0.05)
        doubled = sorted(ring_start.rising_edges(time, second, 0.05) + [edge + 0.3e-9 for edge in edges_a])
        with self.assertRaises(measure.MeasureError):
            ring_start.lags(edges_a, doubled, 0.0, time[-1])

    def test_small_wobble_counts_no_edge(self):
        time, first, _ = two_rings(0.0)
        self.assertEqual(ring_start.rising_edges(time, [0.01 * value for value in first], 0.05), [])


class Settling(unittest.TestCase):
    def steady(self, count, period=1e-9, swing=1.0):
        return [(index * period, period, swing) for index in range(count)]

    def test_late_step_sets_the_start(self):
        cycles = self.steady(10, 1.03e-9) + [(10e-9 + index * 1e-9, 1e-9, 1.0) for index in range(30)]
        start, period, swing = ring_start.settling(cycles, 40e-9, 20)
        self.assertAlmostEqual(start, 10e-9)
        self.assertAlmostEqual(period, 1e-9)
        swung = [(begin, length, 1.1 if index == 15 else 1.0) for index, (begin, length, _) in enumerate(cycles)]
        self.assertAlmostEqual(ring_start.settling(swung, 40e-9, 20)[0], 16e-9)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(measure.MeasureError):
            ring_start.settling(self.steady(10), 40e-9, 20)

    def test_falling_time(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(ring_start.falling_time(time, [0.0, 1.2, 1.2, 0.0], 0.6, after=1.0), 2.5)
        with self.assertRaises(measure.MeasureError):
            ring_start.falling_time(time, [0.0, 1.2, 1.2, 1.2], 0.6, after=1.0)


if __name__ == "__main__":
    unittest.main()
