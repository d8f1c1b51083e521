import math
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import loop_gain  # noqa: E402
import measure  # noqa: E402

# R1 and C1 alone: C2 and C3 vanish and R3 is a short
SECOND_ORDER = {"r1": 12e3, "c1": 39e-12, "c2": 1e-20, "r3": 1e-3, "c3": 1e-20}
THIRD_ORDER = {"r1": 12e3, "c1": 39e-12, "c2": 0.32e-12, "r3": 2.2e3, "c3": 0.8e-12}


def second_order(current, gain_hz, divide):
    """Crossover in Hz and margin in degrees of I Kv (1 + s R1 C1) / (N C1 s^2), in closed form."""
    k = current * gain_hz / (divide * SECOND_ORDER["c1"])
    tau = SECOND_ORDER["r1"] * SECOND_ORDER["c1"]
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


class SecondOrder(unittest.TestCase):
    def test_crossover_and_margin_in_closed_form(self):
        for current, gain_hz, divide in ((200e-6, 200e6, 20), (100e-6, 150e6, 16), (400e-6, 300e6, 20)):
            want_hz, want_deg = second_order(current, gain_hz, divide)
            hertz, margin = loop_gain.crossover(current, SECOND_ORDER, gain_hz, divide, 0.0)
            self.assertAlmostEqual(hertz / want_hz, 1.0, delta=1e-5)
            self.assertAlmostEqual(margin, want_deg, delta=1e-3)

    def test_more_gain_crosses_higher_with_more_margin(self):
        low = loop_gain.crossover(100e-6, SECOND_ORDER, 200e6, 20, 0.0)
        high = loop_gain.crossover(200e-6, SECOND_ORDER, 200e6, 20, 0.0)
        self.assertGreater(high[0], 1.5 * low[0])
        self.assertGreater(high[1], low[1])


class Delay(unittest.TestCase):
    def test_half_period_costs_its_phase_and_leaves_the_crossover(self):
        plain = loop_gain.crossover(240e-6, THIRD_ORDER, 200e6, 20, 0.0)
        delayed = loop_gain.crossover(240e-6, THIRD_ORDER, 200e6, 20, 10e-9)
        self.assertAlmostEqual(delayed[0] / plain[0], 1.0, delta=1e-6)
        self.assertAlmostEqual(plain[1] - delayed[1], 360 * plain[0] * 10e-9, delta=1e-6)

    def test_ten_degrees_at_two_point_nine_megahertz(self):
        omega = 2 * math.pi * 2.9e6
        ratio = (loop_gain.open_loop(omega, 1e-4, THIRD_ORDER, 2e8, 20, 10e-9)
                 / loop_gain.open_loop(omega, 1e-4, THIRD_ORDER, 2e8, 20, 0.0))
        self.assertAlmostEqual(abs(ratio), 1.0, places=12)
        self.assertAlmostEqual(-math.degrees(math.atan2(ratio.imag, ratio.real)), 10.44, delta=0.01)


class ThirdOrder(unittest.TestCase):
    def test_poles_take_margin_from_the_second_order_loop(self):
        second = loop_gain.crossover(240e-6, SECOND_ORDER, 200e6, 20, 0.0)
        third = loop_gain.crossover(240e-6, THIRD_ORDER, 200e6, 20, 0.0)
        self.assertLess(third[1], second[1] - 5)
        self.assertGreater(third[1], 40)

    def test_no_crossing_or_no_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_gain.crossover(1e-12, THIRD_ORDER, 1.0, 20, 0.0)
        for current, gain_hz in ((0.0, 2e8), (1e-4, -2e8)):
            with self.subTest(current=current, gain=gain_hz), self.assertRaises(measure.MeasureError):
                loop_gain.crossover(current, THIRD_ORDER, gain_hz, 20, 0.0)


class Sequencer(unittest.TestCase):
    def test_counts_floor_the_cycles_of_a_64_cycle_window(self):
        self.assertEqual(loop_gain.count(1.0e9), 1280)
        self.assertEqual(loop_gain.count(1.0e9 - 1.0), 1279)
        self.assertEqual(loop_gain.count(0.8e9 + 0.79e6), 1025)
        self.assertEqual(loop_gain.count(1.7407e9), 2228)

    def test_code_from_the_count_span(self):
        self.assertEqual(loop_gain.pump_code(1220, 1344, 20, 31, constant=86.0), (8, False))
        self.assertEqual(loop_gain.pump_code(1000, 1048, 16, 31, constant=86.0), (23, False))
        self.assertEqual(loop_gain.pump_code(0, 4, 1, 31, constant=10, offset=0), (3, False))

    def test_saturation_both_ways(self):
        self.assertEqual(loop_gain.pump_code(1000, 1400, 16, 31, constant=86.0), (0, True))
        self.assertEqual(loop_gain.pump_code(1200, 1224, 20, 31, constant=86.0), (31, True))
        self.assertEqual(loop_gain.pump_code(1200, 1240, 20, 15, constant=86.0), (15, True))

    def test_constant_is_the_logic_one(self):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        for name in ("sequencer.sv", "anitri_logic.sv"):
            with open(os.path.join(root, "rtl", name)) as handle:
                found = re.findall(r"parameter\s+real\s+GAIN_CONSTANT\s*=\s*([0-9.]+)", handle.read())
            self.assertEqual([float(value) for value in found], [loop_gain.GAIN_CONSTANT], name)

    def test_constant_and_ratio_aim_at_the_crossover(self):
        # Icp R1 Kvco / (2 pi N) with vdd/9 a unit across R1 and a 64-cycle count over 0.4 vdd
        crossover = loop_gain.GAIN_CONSTANT * loop_gain.CHARGE_RATIO * loop_gain.REFERENCE_HZ / (2 * math.pi * 0.4 * 64 * 9)
        self.assertAlmostEqual(crossover / 2.2e6, 1.0, delta=0.01)

    def test_no_span_fails(self):
        for low, high in ((320, 320), (330, 310)):
            with self.subTest(low=low, high=high), self.assertRaises(measure.MeasureError):
                loop_gain.pump_code(low, high, 20, 31)

    def test_brackets(self):
        self.assertTrue(loop_gain.brackets(1200, 1360, 20))
        self.assertFalse(loop_gain.brackets(1280, 1360, 20))
        self.assertFalse(loop_gain.brackets(1200, 1280, 20))


class Worst(unittest.TestCase):
    def test_picks_in_both_orders(self):
        cases = [(2.1e6, "a"), (1.7e6, "b"), (3.0e6, "c")]
        for order in (cases, cases[::-1]):
            self.assertEqual(loop_gain.lowest(order)[1], "b")
            self.assertEqual(loop_gain.highest(order)[1], "c")

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(measure.MeasureError):
            loop_gain.lowest([])
        with self.assertRaises(measure.MeasureError):
            loop_gain.highest([])


if __name__ == "__main__":
    unittest.main()
