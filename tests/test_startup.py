import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import ring_start  # noqa: E402
import startup  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
COLUMNS = len(startup.PROBES)


def good():
    return measure.read_table(os.path.join(CASES, "startup_good.dat"), COLUMNS)


def two_rings(lag_deg, period=1e-9, stop=40e-9, step=10e-12):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    first = [math.sin(2 * math.pi * moment / period) for moment in time]
    second = [math.sin(2 * math.pi * moment / period - math.radians(lag_deg)) for moment in time]
    return time, first, second


class Figures(unittest.TestCase):
    def test_known_start(self):
        time, columns = good()
        found = dict(startup.figures(time, columns, 1.2))
        self.assertGreaterEqual(found["startup_us"], 0.39)
        self.assertLessEqual(found["startup_us"], 0.43)
        self.assertAlmostEqual(found["mode_deg"], 30.0, delta=1.0)
        self.assertAlmostEqual(found["bypass_open_us"], 2.05, delta=0.003)
        self.assertEqual(found["runs_through_bypass"], 1)
        self.assertAlmostEqual(found["output_ghz"], 0.12, delta=0.001)
        self.assertAlmostEqual(found["ring_swing_v"], 1.6, delta=0.03)

    def test_wrong_mode_reads_210(self):
        time, columns = good()
        columns[2], columns[3] = columns[3], columns[2]
        found = dict(startup.figures(time, columns, 1.2))
        self.assertAlmostEqual(found["mode_deg"], 210.0, delta=1.0)

    def test_ring_that_never_starts_fails(self):
        time, columns = good()
        for index in range(4):
            columns[index] = [0.6] * len(time)
        with self.assertRaises(measure.MeasureError):
            startup.figures(time, columns, 1.2)

    def test_timer_that_never_falls_fails(self):
        time, columns = good()
        columns[4] = [min(1.2, moment / 1e-6 * 1.2) for moment in time]
        with self.assertRaises(measure.MeasureError):
            startup.figures(time, columns, 1.2)

    def test_run_stopped_at_the_opening_fails(self):
        time, columns = good()
        kept = next(index for index, moment in enumerate(time) if moment > 2.06e-6)
        with self.assertRaises(measure.MeasureError):
            startup.figures(time[:kept], [column[:kept] for column in columns], 1.2)

    def test_bad_tables_fail(self):
        for name in ("startup_garbled.dat", "startup_missing.dat", "table_good.dat"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name), COLUMNS)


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
