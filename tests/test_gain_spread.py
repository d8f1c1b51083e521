import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import gain_spread  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402

# 310.55 and 330.55 counts of a 128-cycle window of mon_clk, 2484.4 and 2644.4 of one with three more bits
LOW_HZ = 310.55 / 3.2e-7
HIGH_HZ = 330.55 / 3.2e-7
MON_CONSTANT = 21.5


def coarse(hertz):
    return math.floor(hertz * 3.2e-7)


def coarse_code(low, high, divide, code_max):
    return loop_gain.pump_code(low, high, divide, code_max, constant=MON_CONSTANT)


def finer(hertz):
    return math.floor(hertz * 2.56e-6)


class Step(unittest.TestCase):
    def test_present_count_steps_by_one(self):
        self.assertEqual(gain_spread.count_step(1e9), 1)

    def test_finer_count_steps_by_its_own_bit(self):
        self.assertEqual(gain_spread.count_step(1e9, finer), 1)
        self.assertEqual(gain_spread.count_step(1e9, lambda hertz: 8 * loop_gain.count(hertz)), 8)
        eighths = gain_spread.count_step(1e9, lambda hertz: finer(hertz) / 8)
        self.assertAlmostEqual(eighths, 0.125)

    def test_flat_or_falling_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            gain_spread.count_step(1e9, lambda hertz: 320)
        with self.assertRaises(measure.MeasureError):
            gain_spread.count_step(1e9, lambda hertz: -loop_gain.count(hertz))
        with self.assertRaises(measure.MeasureError):
            gain_spread.count_step(float("nan"))


class Codes(unittest.TestCase):
    def test_known_codes_one_count_either_way(self):
        # 21.5 x 20 over spans of 20, 22 and 18 counts: 22, 20 and 24 units, less the offset of 6
        found = gain_spread.counted_codes(LOW_HZ, HIGH_HZ, 20, 31, coarse, coarse_code)
        self.assertEqual(found["counted"], (16, False, 310, 330))
        self.assertEqual(found["low_gain"], (14, False, 309, 331))
        self.assertEqual(found["high_gain"], (18, False, 311, 329))

    def test_finer_count_moves_the_code_less(self):
        # spans of 160, 162 and 158 eighths: 22, 21 and 22 units
        def code(low, high, divide, code_max):
            return coarse_code(low / 8, high / 8, divide, code_max)

        found = gain_spread.counted_codes(LOW_HZ, HIGH_HZ, 20, 31, finer, code)
        self.assertEqual(found["counted"], (16, False, 2484, 2644))
        self.assertEqual(found["low_gain"], (15, False, 2483, 2645))
        self.assertEqual(found["high_gain"], (16, False, 2485, 2643))

    def test_span_of_two_counts_has_no_gain_left(self):
        with self.assertRaises(measure.MeasureError):
            gain_spread.counted_codes(LOW_HZ, LOW_HZ + 2.0 / loop_gain.count(1e9) * 1e9, 20, 31)


class Temperature(unittest.TestCase):
    class Flat:
        def frequency(self, band, vctrl):
            return 1e9 + 2e8 * vctrl

        def gain(self, band, vctrl):
            return 2e8

    def test_factor_moves_frequency_and_gain_alike(self):
        warm = gain_spread.ScaledBank(self.Flat(), 1.05)
        self.assertAlmostEqual(warm.frequency(3, 0.5), 1.05 * 1.1e9)
        self.assertAlmostEqual(warm.gain(3, 0.5), 2.1e8)

    def test_factor_that_is_not_positive_fails(self):
        with self.assertRaises(measure.MeasureError):
            gain_spread.ScaledBank(self.Flat(), 0.0)


class Extremes(unittest.TestCase):
    def test_worst_in_both_orders(self):
        cases = [(1.9e6, 58.0, "a"), (1.4e6, 61.0, "b"), (2.6e6, 55.5, "c")]
        for order in (cases, cases[::-1]):
            slowest, fastest, narrowest = gain_spread.extremes(order)
            self.assertEqual(slowest[2], "b")
            self.assertEqual(fastest[2], "c")
            self.assertEqual(narrowest[2], "c")

    def test_no_cases_fail(self):
        with self.assertRaises(measure.MeasureError):
            gain_spread.extremes([])


if __name__ == "__main__":
    unittest.main()
