import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402
import pump_charge  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
WIDTHS = [0, 0.05, -0.05, 1.0, -1.0]

# 100 fF of pump capacitance on vp, which the 1 ns pairs leave 0.1 V away from where they began
CAP = 100e-15


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return spice.figures(handle.read())


class Ratios(unittest.TestCase):
    def test_known_answer(self):
        # 100 uA up and 100 uA down over a 2 fC offset: 0.98 and 1.02 at 50 ps, 1.02 and 0.98 at 1 ns
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS, CAP)
        found = pump_charge.ratios(charge, 100e-6, 100e-6)
        self.assertAlmostEqual(found[0.05], 0.98, places=6)
        self.assertAlmostEqual(found[-0.05], 1.02, places=6)
        self.assertAlmostEqual(found[1.0], 1.02, places=6)
        self.assertAlmostEqual(found[-1.0], 0.98, places=6)
        self.assertAlmostEqual(pump_charge.offset(charge), 2e-15)

    def test_held_charge_is_added_with_its_sign(self):
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS, CAP)
        self.assertAlmostEqual(charge[1.0], 104e-15, delta=1e-20)
        self.assertAlmostEqual(charge[-1.0], -96e-15, delta=1e-20)
        without = pump_charge.charges(read("pump_charge_good.log"), WIDTHS, 1e-21)
        self.assertLess(pump_charge.ratios(without, 100e-6, 100e-6)[1.0], 0.93)

    def test_integrator_rise_is_the_probe_charge(self):
        # a 1 fC rise over a window that began 0.5 V up on the integrator
        figures = {"q_zero_sum_begin": 0.5, "q_zero_sum_end": 0.501, "q_zero_begin": 0.6, "q_zero_end": 0.6}
        self.assertAlmostEqual(pump_charge.charges(figures, [0], CAP)[0], 1e-15, delta=1e-20)
        figures["q_zero_sum_end"] = 0.499
        self.assertAlmostEqual(pump_charge.charges(figures, [0], CAP)[0], -1e-15, delta=1e-20)

    def test_each_side_takes_its_own_current(self):
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS, CAP)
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
            pump_charge.charges(read("pump_charge_missing.log"), WIDTHS, CAP)

    def test_garbled_line_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.charges(read("pump_charge_garbled.log"), WIDTHS, CAP)

    def test_non_finite_charge_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.charges({"q_zero_sum_begin": 0.01, "q_zero_sum_end": float("nan"), "q_zero_begin": 0.6,
                                 "q_zero_end": 0.6}, [0], CAP)

    def test_no_capacitance_fails(self):
        for capacitance in (0.0, -1e-15, float("nan")):
            with self.subTest(capacitance=capacitance), self.assertRaises(measure.MeasureError):
                pump_charge.charges(read("pump_charge_good.log"), WIDTHS, capacitance)

    def test_no_current_fails(self):
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS, CAP)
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


class Effective(unittest.TestCase):
    # 100 uA up and 80 uA down over a 2 fC offset
    CHARGE = {0: 2e-15, 0.05: 7e-15, -0.05: -2e-15, 0.2: 22e-15, -0.2: -14e-15}

    def test_known_current(self):
        self.assertAlmostEqual(pump_charge.effective_current(self.CHARGE), 90e-6, delta=1e-12)

    def test_pair_widths_name_both_sides(self):
        self.assertEqual(pump_charge.pair_widths([0.05, 0.2]), [0, 0.05, -0.05, 0.2, -0.2])

    def test_pair_against_its_side_fails(self):
        swapped = {**self.CHARGE, -0.2: 30e-15}
        with self.assertRaises(measure.MeasureError):
            pump_charge.effective_current(swapped)

    def test_no_zero_or_no_width_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.effective_current({0.05: 7e-15})
        with self.assertRaises(measure.MeasureError):
            pump_charge.effective_current({0: 2e-15})

    def test_pairs_read_from_a_log(self):
        charge = pump_charge.charges(read("pump_charge_good.log"), WIDTHS, CAP)
        # 0.98 and 1.02 of 100 uA at 50 ps, 1.02 and 0.98 at 1 ns
        self.assertAlmostEqual(pump_charge.effective_current(charge), 100e-6, delta=1e-10)


class Fit(unittest.TestCase):
    # 8 uA a code above 6 units at 0.36 V, 6 uA a code above 4 units at 0.84 V
    CURRENTS = {(0, 0.36): 48e-6, (31, 0.36): 296e-6, (0, 0.84): 24e-6, (31, 0.84): 210e-6}

    def test_known_lines_and_middle(self):
        found = pump_charge.ChargeFit(self.CURRENTS)
        self.assertAlmostEqual(found.current(10, 0.36), 128e-6, delta=1e-12)
        self.assertAlmostEqual(found.current(10, 0.84), 84e-6, delta=1e-12)
        unit, offset = found.terms(0.6)
        self.assertAlmostEqual(unit, 7e-6, delta=1e-12)
        self.assertAlmostEqual(offset, 5.0, places=9)

    def test_held_beyond_the_levels(self):
        found = pump_charge.ChargeFit(self.CURRENTS)
        self.assertAlmostEqual(found.current(10, 0.2), found.current(10, 0.36), delta=1e-15)
        self.assertAlmostEqual(found.current(10, 1.0), found.current(10, 0.84), delta=1e-15)

    def test_one_code_or_falling_current_fails(self):
        with self.assertRaises(measure.MeasureError):
            pump_charge.ChargeFit({(0, 0.36): 48e-6, (0, 0.84): 24e-6})
        with self.assertRaises(measure.MeasureError):
            pump_charge.ChargeFit({(0, 0.36): 296e-6, (31, 0.36): 48e-6})
        with self.assertRaises(measure.MeasureError):
            pump_charge.ChargeFit({})
