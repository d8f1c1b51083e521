import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402
import pump_charge  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
WIDTHS = [0, 0.05, -0.05, 1.0, -1.0]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return spice.figures(handle.read())


class Ratios(unittest.TestCase):
    def test_known_answer(self):
        # 100 uA up and 100 uA down over a 2 fC offset: 0.98 and 1.02 at 50 ps, 1.02 and 0.98 at 1 ns
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS)
        found = pump_charge.ratios(charge, 100e-6, 100e-6)
        self.assertAlmostEqual(found[0.05], 0.98, places=6)
        self.assertAlmostEqual(found[-0.05], 1.02, places=6)
        self.assertAlmostEqual(found[1.0], 1.02, places=6)
        self.assertAlmostEqual(found[-1.0], 0.98, places=6)
        self.assertAlmostEqual(pump_charge.offset(charge), 2e-15)

    def test_each_side_takes_its_own_current(self):
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS)
        found = pump_charge.ratios(charge, 100e-6, 50e-6)
        self.assertAlmostEqual(found[1.0], 1.02, places=6)
        self.assertAlmostEqual(found[-1.0], 1.96, places=6)

    def test_offset_is_taken_off(self):
        charge = {0: 10e-15, 0.5: 10e-15 + 50e-15, -0.5: 10e-15 - 50e-15}
        found = pump_charge.ratios(charge, 100e-6, 100e-6)
        self.assertAlmostEqual(found[0.5], 1.0)
        self.assertAlmostEqual(found[-0.5], 1.0)

    def test_worst_in_both_orders(self):
        self.assertEqual(pump_charge.extremes([0.91, 1.04, 0.99]), (0.91, 1.04))
        self.assertEqual(pump_charge.extremes([1.04, 0.99, 0.91]), (0.91, 1.04))

    def test_names(self):
        self.assertEqual(pump_charge.pair_name(0), "q_zero")
        self.assertEqual(pump_charge.pair_name(0.05), "q_up50ps")
        self.assertEqual(pump_charge.pair_name(-1.0), "q_dn1000ps")


class BadInput(unittest.TestCase):
    def test_missing_pair_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.charges(read("pump_charge_missing.log"), WIDTHS)

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.charges(read("pump_charge_garbled.log"), WIDTHS)

    def test_non_finite_charge_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.charges({"q_zero": float("nan")}, [0])

    def test_no_current_fails(self):
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS)
        with self.assertRaises(measure.MeasureError):
            pump_charge.ratios(charge, 0.0, 100e-6)
        with self.assertRaises(measure.MeasureError):
            pump_charge.ratios(charge, 100e-6, -100e-6)

    def test_no_zero_pair_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.ratios({0.05: 1e-15}, 100e-6, 100e-6)

    def test_no_ratios_fail(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.extremes([])
        with self.assertRaises(measure.MeasureError):
            pump_charge.extremes([1.0, float("inf")])
