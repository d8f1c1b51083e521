import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402
import phase_step  # noqa: E402

FILTER = {"r1": 12e3, "c1": 39e-12, "c2": 0.33e-12, "r3": 2.2e3, "c3": 0.8e-12}


def sampled(function, stop, step):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return time, [function(moment) for moment in time]


class Settling(unittest.TestCase):
    def test_settle_after_last_excursion(self):
        reference = [index * 20e-9 for index in range(6)]
        errors = [2e-9, 0.3e-9, 0.6e-9, 0.2e-9, -0.1e-9, 0.1e-9]
        self.assertAlmostEqual(phase_step.settle_time(reference, errors, 0.5e-9), 60e-9)

    def test_negative_errors_count(self):
        reference = [index * 20e-9 for index in range(4)]
        self.assertAlmostEqual(phase_step.settle_time(reference, [0.1e-9, -0.7e-9, 0.1e-9, 0.0], 0.5e-9), 40e-9)

    def test_not_settled(self):
        reference = [index * 20e-9 for index in range(3)]
        self.assertIsNone(phase_step.settle_time(reference, [0.1e-9, 0.1e-9, 0.9e-9], 0.5e-9))

    def test_mismatched_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            phase_step.settle_time([0.0, 20e-9], [0.1e-9], 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            phase_step.settle_time([], [], 0.5e-9)


class Counts(unittest.TestCase):
    def test_twenty_and_forty(self):
        feedback = [0.3e-9 + index * 20e-9 for index in range(4)]
        self.assertEqual(phase_step.counts(feedback, [index * 1e-9 for index in range(80)]), [20, 20, 20])
        self.assertEqual(phase_step.counts(feedback, [index * 0.5e-9 for index in range(160)]), [40, 40, 40])

    def test_missing_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            phase_step.counts([0.0], [1e-9])
        with self.assertRaises(measure.MeasureError):
            phase_step.counts([0.0, 20e-9], [])


class HighTime(unittest.TestCase):
    def test_duty(self):
        time, value = sampled(lambda moment: 1.0 if (moment % 1e-9) < 0.3e-9 else 0.0, 12e-9, 1e-12)
        self.assertAlmostEqual(phase_step.high_time(time, value, 0.5, 1e-9, 11e-9) / 1e-9, 3.0, places=2)
        self.assertAlmostEqual(phase_step.high_time(time, [1 - v for v in value], 0.5, 1e-9, 11e-9) / 1e-9, 7.0,
                               places=2)

    def test_window_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            phase_step.high_time([0.0, 1e-9], [0.0, 1.0], 0.5, 0.0, 2e-9)


class ControlLoad(unittest.TestCase):
    def ramps(self, farads):
        # source current is minus the charging current, 0.1 V rise at 2 ns and 0.3 V fall at 12 ns
        def current(moment):
            if 2e-9 <= moment < 3e-9:
                return -farads * 0.1 / 1e-9
            if 12e-9 <= moment < 13e-9:
                return farads * 0.3 / 1e-9
            return 0.0
        time, value = sampled(current, 20e-9, 1e-12)
        return time, value, [(2e-9, 0.5, 0.6), (12e-9, 0.6, 0.3)]

    def test_known_load(self):
        time, value, ramps = self.ramps(0.5e-12)
        self.assertAlmostEqual(phase_step.control_load(time, value, ramps, 4e-9) / 1e-12, 0.5, places=2)

    def test_sign_of_current(self):
        time, value, ramps = self.ramps(0.5e-12)
        self.assertLess(phase_step.control_load(time, [-v for v in value], ramps, 4e-9), 0)

    def test_no_step_fails(self):
        time, value, _ = self.ramps(0.5e-12)
        with self.assertRaises(measure.MeasureError):
            phase_step.control_load(time, value, [(2e-9, 0.5, 0.5)], 4e-9)
        with self.assertRaises(measure.MeasureError):
            phase_step.control_load(time, value, [(18e-9, 0.5, 0.6)], 4e-9)


class TableSlope(unittest.TestCase):
    TABLE = [(0.84, 1.05e9), (0.36, 0.93e9), (0.6, 0.99e9)]

    def test_piece_slopes(self):
        self.assertAlmostEqual(phase_step.table_slope(self.TABLE, 0.5) / 1e6, 250.0)
        self.assertAlmostEqual(phase_step.table_slope(self.TABLE, 0.7) / 1e6, 250.0 * 0.06 / 0.06)
        self.assertAlmostEqual(phase_step.table_slope([(0.3, 1e9), (0.5, 1.02e9), (0.7, 1.08e9)], 0.65) / 1e6,
                               300.0)
        self.assertAlmostEqual(phase_step.table_slope([(0.3, 1e9), (0.5, 1.02e9), (0.7, 1.08e9)], 0.1) / 1e6,
                               100.0)

    def test_values_inside_and_beyond(self):
        table = [(0.7, 1.08e9), (0.3, 1e9), (0.5, 1.02e9)]
        self.assertAlmostEqual(phase_step.table_value(table, 0.4) / 1e9, 1.01)
        self.assertAlmostEqual(phase_step.table_value(table, 0.6) / 1e9, 1.05)
        self.assertAlmostEqual(phase_step.table_value(table, 0.8) / 1e9, 1.11)
        self.assertAlmostEqual(phase_step.table_value(table, 0.2) / 1e9, 0.99)

    def test_short_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            phase_step.table_slope([(0.6, 1e9)], 0.6)
        with self.assertRaises(measure.MeasureError):
            phase_step.table_value([], 0.6)


class Quadratic(unittest.TestCase):
    def test_exact_curve_in_any_order(self):
        curve = lambda volts: 0.9e9 + 200e6 * volts - 80e6 * volts * volts  # noqa: E731
        table = [(volts, curve(volts)) for volts in (0.84, 0.36, 0.6, 0.626)]
        a, b, c = phase_step.quadratic(table)
        self.assertAlmostEqual(a / 1e9, 0.9, places=6)
        self.assertAlmostEqual(b / 1e6, 200.0, places=3)
        self.assertAlmostEqual(c / 1e6, -80.0, places=3)

    def test_two_voltages_fail(self):
        with self.assertRaises(measure.MeasureError):
            phase_step.quadratic([(0.3, 1e9), (0.5, 1.1e9), (0.5, 1.1e9)])


class StepResponse(unittest.TestCase):
    def test_started_response_adds_the_start_error(self):
        plain = phase_step.step_response(FILTER, 107e-6, 216e6, 20, 50e6, 6, 3, 0.5e-9)
        same = phase_step.started_response(FILTER, 107e-6, 216e6, 20, 50e6, 6, 0.0, 3, 0.5e-9)
        self.assertEqual(plain, same)
        started = phase_step.started_response(FILTER, 107e-6, 216e6, 20, 50e6, 6, -0.2e-9, 3, 0.5e-9)
        self.assertAlmostEqual(started[0], -0.2e-9, delta=2e-12)
        self.assertLess(abs(started[2]), 0.2e-9)
        self.assertGreater(started[3], 0.2e-9)
        self.assertLess(started[3], plain[3])

    def test_first_correction(self):
        # with C2 and C3 small the first cycle removes K (Q R1 + Q T / Ctotal) / f0 of the step
        current, gain = 107e-6, 216e6
        fast = dict(FILTER, c2=0.02e-12, c3=0.02e-12)
        errors = phase_step.step_response(fast, current, gain, 20, 50e6, 8, 3, 0.5e-9)
        for error in errors[:3]:
            self.assertLess(abs(error), 1e-12)
        self.assertAlmostEqual(errors[3] / 1e-9, 0.5, delta=0.05)
        charge = current * 0.5e-9
        total = fast["c1"] + fast["c2"] + fast["c3"]
        removed = gain * (charge * fast["r1"] + charge * 20e-9 / total) / 1e9
        self.assertAlmostEqual((0.5e-9 - errors[4]) / removed, 1.0, delta=0.1)
        self.assertLess(errors[7], errors[4])

    def test_late_reference_gives_negative_error(self):
        errors = phase_step.step_response(FILTER, 107e-6, 216e6, 20, 50e6, 6, 2, -0.5e-9)
        self.assertAlmostEqual(errors[2] / 1e-9, -0.5, places=2)
        self.assertGreater(errors[3], errors[2])

    def test_bad_values_fail(self):
        with self.assertRaises(measure.MeasureError):
            phase_step.step_response(FILTER, 107e-6, 0.0, 20, 50e6, 6, 2, 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            phase_step.step_response(FILTER, 107e-6, 216e6, 20, 50e6, 2, 2, 0.5e-9)
        with self.assertRaises(KeyError):
            phase_step.step_response({"r1": 12e3}, 107e-6, 216e6, 20, 50e6, 6, 2, 0.5e-9)


class Agreement(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(phase_step.agreement_pct([0.5, 0.3], [0.5, 0.2]), 20.0)
        self.assertAlmostEqual(phase_step.agreement_pct([0.5, 0.2], [0.5, 0.3]), 20.0)
        self.assertAlmostEqual(phase_step.agreement_pct([1.0, 0.2], [0.5, 0.2]), 100.0)
        self.assertAlmostEqual(phase_step.agreement_pct([0.5, 0.2], [1.0, 0.2]), 50.0)
        self.assertAlmostEqual(phase_step.agreement_pct([-0.5, 0.2], [0.5, 0.2]), 200.0)

    def test_bad_input_fails(self):
        for measured, model in (([], []), ([0.1], [0.1, 0.2]), ([0.1], [0.0])):
            with self.subTest(measured=measured), self.assertRaises(measure.MeasureError):
                phase_step.agreement_pct(measured, model)


if __name__ == "__main__":
    unittest.main()
