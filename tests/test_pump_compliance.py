import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import pump_compliance  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# 100 uA from 0.3 to 0.8 V, falling linearly to 0 at 0.1 V and to 50 uA at 1.0 V
VOLTS = [round(0.05 * index, 2) for index in range(21)]


def current(volts):
    if volts < 0.3:
        return max(0.0, 100e-6 * (volts - 0.1) / 0.2)
    if volts > 0.8:
        return 100e-6 * (1 - 0.5 * (volts - 0.8) / 0.2)
    return 100e-6


CURRENTS = [current(volts) for volts in VOLTS]


class Interpolation(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(pump_compliance.value_at(VOLTS, CURRENTS, 0.225), 62.5e-6, delta=1e-12)
        self.assertAlmostEqual(pump_compliance.value_at(VOLTS, CURRENTS, 0.9), 75e-6, delta=1e-12)

    def test_outside_or_unordered_sweep_fails(self):
        with self.assertRaises(MeasureError):
            pump_compliance.value_at(VOLTS, CURRENTS, 1.01)
        with self.assertRaises(MeasureError):
            pump_compliance.value_at(VOLTS, CURRENTS, -0.01)
        with self.assertRaises(MeasureError):
            pump_compliance.value_at(list(reversed(VOLTS)), CURRENTS, 0.5)
        with self.assertRaises(MeasureError):
            pump_compliance.value_at(VOLTS, CURRENTS[:-1], 0.5)


class Compliance(unittest.TestCase):
    def test_down_side_falls_towards_vss(self):
        # 97 uA at 0.1 + 0.97 * 0.2 V
        self.assertAlmostEqual(pump_compliance.compliance(VOLTS, CURRENTS, 0.5, "dn"), 0.294, delta=1e-6)

    def test_up_side_falls_towards_vdd(self):
        # 97 uA at 0.8 + 0.03 * 0.4 V
        self.assertAlmostEqual(pump_compliance.compliance(VOLTS, CURRENTS, 0.5, "up"), 0.812, delta=1e-6)

    def test_sign_of_the_current_does_not_matter(self):
        negative = [-value for value in CURRENTS]
        self.assertAlmostEqual(pump_compliance.compliance(VOLTS, negative, 0.5, "dn"), 0.294, delta=1e-6)

    def test_share_is_of_the_reference_current(self):
        # from 0.9 V (75 uA) up, 72.75 uA at 0.9 + 0.03 * 0.75 * 0.4 V
        self.assertAlmostEqual(pump_compliance.compliance(VOLTS, CURRENTS, 0.9, "up"), 0.909, delta=1e-6)
        self.assertAlmostEqual(pump_compliance.compliance(VOLTS, CURRENTS, 0.5, "dn", 0.5), 0.2, delta=1e-6)

    def test_flat_to_the_end_fails(self):
        flat = [100e-6] * len(VOLTS)
        with self.assertRaises(MeasureError):
            pump_compliance.compliance(VOLTS, flat, 0.5, "up")
        with self.assertRaises(MeasureError):
            pump_compliance.compliance(VOLTS, flat, 0.5, "dn")

    def test_no_current_or_side_fails(self):
        with self.assertRaises(MeasureError):
            pump_compliance.compliance(VOLTS, [0.0] * len(VOLTS), 0.5, "dn")
        with self.assertRaises(MeasureError):
            pump_compliance.compliance(VOLTS, CURRENTS, 0.5, "down")


class Kicks(unittest.TestCase):
    FIGURES = {"q_up50ps_begin": 0.4, "q_up50ps_top": 0.43, "q_up50ps_bottom": 0.39,
               "q_dn50ps_begin": 0.41, "q_dn50ps_top": 0.42, "q_dn50ps_bottom": 0.35}

    def test_each_side_moves_towards_its_rail(self):
        found = pump_compliance.kicks(self.FIGURES, [0, 0.05, -0.05])
        self.assertAlmostEqual(found[0.05], 0.03, delta=1e-9)
        self.assertAlmostEqual(found[-0.05], 0.06, delta=1e-9)
        self.assertNotIn(0, found)

    def test_missing_or_crossed_figures_fail(self):
        figures = dict(self.FIGURES)
        del figures["q_dn50ps_bottom"]
        with self.assertRaises(MeasureError):
            pump_compliance.kicks(figures, [0.05, -0.05])
        figures = dict(self.FIGURES, q_up50ps_top=0.3)
        with self.assertRaises(MeasureError):
            pump_compliance.kicks(figures, [0.05])
        with self.assertRaises(MeasureError):
            pump_compliance.kicks(self.FIGURES, [0])


class Worst(unittest.TestCase):
    def test_smallest_in_both_orders(self):
        self.assertEqual(pump_compliance.worst({"a": 0.71, "b": 0.64}), ("b", 0.64))
        self.assertEqual(pump_compliance.worst({"b": 0.64, "a": 0.71}), ("b", 0.64))

    def test_empty_or_not_finite_fails(self):
        with self.assertRaises(MeasureError):
            pump_compliance.worst({})
        with self.assertRaises(MeasureError):
            pump_compliance.worst({"a": 0.7, "b": float("nan")})


class Sweep(unittest.TestCase):
    def test_table_is_read_as_magnitudes_and_nodes(self):
        volts, currents, nodes = pump_compliance.read_sweep(os.path.join(CASES, "pump_sweep_good.txt"),
                                                            ["up0", "dn0"])
        self.assertEqual(len(volts), 6)
        self.assertAlmostEqual(currents["up0"][0], 100e-6)
        self.assertAlmostEqual(currents["up0"][-1], 75e-6)
        self.assertAlmostEqual(currents["dn0"][2], 50e-6)
        self.assertAlmostEqual(nodes["up0"][1], 0.21)
        self.assertAlmostEqual(nodes["dn0"][1], 0.18)

    def test_garbled_short_or_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            pump_compliance.read_sweep(os.path.join(CASES, "pump_sweep_garbled.txt"), ["up0", "dn0"])
        with self.assertRaises(MeasureError):
            pump_compliance.read_sweep(os.path.join(CASES, "pump_sweep_good.txt"), ["up0", "dn0", "up31"])
        with self.assertRaises(MeasureError):
            pump_compliance.read_sweep(os.path.join(CASES, "no_such_sweep.txt"), ["up0", "dn0"])


if __name__ == "__main__":
    unittest.main()
