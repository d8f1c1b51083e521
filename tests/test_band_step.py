import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import band_step  # noqa: E402
import measure  # noqa: E402

PERIOD = 20e-9


def recovery(points):
    """Piecewise-linear frequency error in percent through (us, pct) points, sampled every 10 ns."""
    time, error = [], []
    for (t1, e1), (t2, e2) in zip(points, points[1:]):
        steps = int(round((t2 - t1) / 0.01))
        for index in range(steps):
            time.append((t1 + index * 0.01) * 1e-6)
            error.append(e1 + (e2 - e1) * index / steps)
    time.append(points[-1][0] * 1e-6)
    error.append(points[-1][1])
    return time, error


class Step(unittest.TestCase):
    def test_step_time(self):
        time = [0.0, 1e-6, 2e-6, 3e-6]
        self.assertAlmostEqual(band_step.step_time(time, [0.0, 0.0, 1.0, 1.0]), 1.5e-6)

    def test_no_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            band_step.step_time([0.0, 1e-6], [0.0, 0.2])


class Relock(unittest.TestCase):
    def test_slow_band_recovers(self):
        # -2.25 % at the step, back through -0.5 % at 0.7 + 0.35 * 1.75 / 2.25 us
        time, error = recovery([(0.0, 0.0), (0.7, 0.0), (0.71, -2.25), (1.06, 0.0), (3.0, 0.0)])
        expected = 0.01 + 0.35 * 1.75 / 2.25
        self.assertAlmostEqual(band_step.relock_time(time, error, 0.7e-6, 0.5) * 1e6, expected, places=3)

    def test_overshoot_counts(self):
        time, error = recovery([(0.0, 0.0), (0.5, 0.0), (0.51, -2.0), (0.8, 0.8), (1.1, 0.2), (3.0, 0.0)])
        # last exit on the way down from +0.8 %: 0.8 + 0.3 * 0.3 / 0.6 us
        self.assertAlmostEqual(band_step.relock_time(time, error, 0.5e-6, 0.5) * 1e6, 0.45, places=3)

    def test_fast_band_recovers(self):
        time, error = recovery([(0.0, 0.0), (0.5, 0.0), (0.51, 2.0), (1.01, 0.0), (2.0, 0.0)])
        expected = 0.01 + 0.5 * 1.5 / 2.0
        self.assertAlmostEqual(band_step.relock_time(time, error, 0.5e-6, 0.5) * 1e6, expected, places=3)

    def test_still_off_fails(self):
        time, error = recovery([(0.0, 0.0), (0.5, 0.0), (0.51, -2.0), (2.0, -0.9)])
        with self.assertRaises(measure.MeasureError):
            band_step.relock_time(time, error, 0.5e-6, 0.5)

    def test_step_outside_data_fails(self):
        time, error = recovery([(0.0, 0.0), (1.0, 0.0)])
        with self.assertRaises(measure.MeasureError):
            band_step.relock_time(time, error, 2e-6, 0.5)


class Edges(unittest.TestCase):
    def test_peak_keeps_sign_both_orders(self):
        reference = [index * PERIOD for index in range(5)]
        self.assertAlmostEqual(band_step.peak_error(reference, [5e-9, 0.1e-9, -0.3e-9, 0.2e-9, 0.0], 10e-9),
                               -0.3e-9)
        self.assertAlmostEqual(band_step.peak_error(reference, [-5e-9, -0.1e-9, 0.3e-9, -0.2e-9, 0.0], 10e-9),
                               0.3e-9)

    def test_peak_after_the_end_fails(self):
        with self.assertRaises(measure.MeasureError):
            band_step.peak_error([0.0, PERIOD], [0.0, 0.0], 1e-6)

    def test_no_slip_with_error_changing_sign(self):
        reference = [index * PERIOD for index in range(6)]
        errors = [0.1e-9, -0.1e-9, 0.2e-9, -0.3e-9, 0.05e-9, -0.05e-9]
        feedback = [edge + error for edge, error in zip(reference, errors)]
        self.assertFalse(band_step.slipped(reference, feedback))

    def test_lost_and_gained_cycles(self):
        reference = [index * PERIOD for index in range(6)]
        lost = [edge + 1e-9 for index, edge in enumerate(reference) if index != 3]
        self.assertTrue(band_step.slipped(reference, lost))
        gained = sorted([edge + 1e-9 for edge in reference] + [2.5 * PERIOD])
        self.assertTrue(band_step.slipped(reference, gained))

    def test_slip_needs_edges(self):
        with self.assertRaises(measure.MeasureError):
            band_step.slipped([0.0], [0.0, PERIOD])


if __name__ == "__main__":
    unittest.main()
