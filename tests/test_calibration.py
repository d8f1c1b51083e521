import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import calibration  # noqa: E402
import measure  # noqa: E402


class ControlFor(unittest.TestCase):
    def test_interpolates_inside_the_bracketing_pair(self):
        # 200 MHz/V below 0.6 V, 50 MHz/V above
        tuning = [(0.36, 0.952e9), (0.60, 1.000e9), (0.84, 1.012e9)]
        volts, gain = calibration.control_for(tuning, 1.006e9)
        self.assertAlmostEqual(volts, 0.72, places=6)
        self.assertAlmostEqual(gain, 50e6, delta=1e3)
        volts, gain = calibration.control_for(tuning, 0.976e9)
        self.assertAlmostEqual(volts, 0.48, places=6)
        self.assertAlmostEqual(gain, 200e6, delta=1e3)

    def test_order_of_points_does_not_matter(self):
        tuning = [(0.84, 1.012e9), (0.36, 0.952e9), (0.60, 1.000e9)]
        volts, gain = calibration.control_for(tuning, 1.006e9)
        self.assertAlmostEqual(volts, 0.72, places=6)
        self.assertAlmostEqual(gain, 50e6, delta=1e3)

    def test_negative_gain_keeps_its_sign(self):
        tuning = [(0.36, 1.012e9), (0.60, 1.000e9), (0.84, 0.952e9)]
        volts, gain = calibration.control_for(tuning, 1.006e9)
        self.assertAlmostEqual(volts, 0.48, places=6)
        self.assertAlmostEqual(gain, -50e6, delta=1e3)

    def test_target_outside_takes_the_nearest_end(self):
        tuning = [(0.36, 0.952e9), (0.60, 1.000e9), (0.84, 1.012e9)]
        self.assertEqual(calibration.control_for(tuning, 1.1e9)[0], 0.84)
        self.assertEqual(calibration.control_for(tuning, 0.9e9)[0], 0.36)
        self.assertAlmostEqual(calibration.control_for(tuning, 0.9e9)[1], 200e6, delta=1e3)

    def test_too_few_points_fail(self):
        with self.assertRaises(measure.MeasureError):
            calibration.control_for([(0.6, 1e9)], 1e9)
        with self.assertRaises(measure.MeasureError):
            calibration.control_for([(0.6, 1e9), (0.6, 1.1e9)], 1e9)


EFFECTIVE = calibration.UNIT_TIMES_R1 * calibration.CHARGE_RATIO


class PumpCode(unittest.TestCase):
    def test_unit_ratio(self):
        # 4 of 18 segments at half of vdd, and 0.74 of that delivered a pulse
        self.assertAlmostEqual(calibration.UNIT_TIMES_R1, 0.11111, places=5)
        self.assertAlmostEqual(calibration.UNIT_TIMES_R1 * calibration.CHARGE_RATIO, 0.08222, places=5)

    def test_known_crossover(self):
        # 20 units at 1.2 V give 1.973 V of Icp R1; 1.973 V * 100 MHz/V / (2 pi 20) = 1.570 MHz
        self.assertEqual(calibration.pump_code(100e6, 1.2, 20, 1.570e6), 14)
        self.assertEqual(calibration.pump_code(100e6, 1.2, 16, 1.570e6 * 20 / 16), 14)

    def test_half_the_gain_doubles_the_units(self):
        crossover = 8 * EFFECTIVE * 1.2 * 100e6 / (2 * math.pi * 20)
        self.assertEqual(calibration.pump_code(100e6, 1.2, 20, crossover), 2)
        self.assertEqual(calibration.pump_code(50e6, 1.2, 20, crossover), 10)

    def test_saturates_at_both_ends(self):
        self.assertEqual(calibration.pump_code(10e6, 1.2, 20, 2.2e6), 31)
        self.assertEqual(calibration.pump_code(2e9, 1.2, 20, 2.2e6), 0)
        # 37 units at the top code, 6 at the bottom
        top = 37 * EFFECTIVE * 1.2 * 100e6 / (2 * math.pi * 20)
        self.assertEqual(calibration.pump_code(100e6, 1.2, 20, top), 31)
        self.assertEqual(calibration.pump_code(100e6, 1.2, 20, top * 1.2), 31)
        bottom = 6 * EFFECTIVE * 1.2 * 100e6 / (2 * math.pi * 20)
        self.assertEqual(calibration.pump_code(100e6, 1.2, 20, bottom), 0)
        self.assertEqual(calibration.pump_code(100e6, 1.2, 20, bottom * 1.17), 1)

    def test_no_gain_fails(self):
        for gain in (0.0, -50e6, float("nan")):
            with self.assertRaises(measure.MeasureError):
                calibration.pump_code(gain, 1.2, 20, 2.2e6)


if __name__ == "__main__":
    unittest.main()
