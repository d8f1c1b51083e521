import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import pump_kick  # noqa: E402


class Kick(unittest.TestCase):
    def test_short_pulse_is_charge_over_vp_capacitance(self):
        # 37 units at 1.2 V are 304 uA, 10 ps of it is 3.04 fC on 0.435 pF, 7.0 mV
        current = 37 * pump_kick.UNIT * 1.2 / pump_kick.R1
        expected = current * 10e-12 / (pump_kick.C2 + pump_kick.VP_LOAD)
        self.assertAlmostEqual(pump_kick.kick(37, 10e-12, 1.2), expected, delta=0.03 * expected)
        self.assertAlmostEqual(expected, 7.0e-3, delta=0.2e-3)

    def test_scales_with_code_and_supply(self):
        self.assertAlmostEqual(pump_kick.kick(37, 1e-9, 1.2) / pump_kick.kick(6, 1e-9, 1.2), 37 / 6, places=6)
        self.assertAlmostEqual(pump_kick.kick(37, 1e-9, 1.14) / pump_kick.kick(37, 1e-9, 1.2), 0.95, places=6)

    def test_known_kick_at_top_code(self):
        self.assertAlmostEqual(pump_kick.kick(37, 1e-9, 1.2), 0.44, delta=0.01)

    def test_larger_c2_kicks_less_and_costs_margin(self):
        self.assertLess(pump_kick.kick(37, 1e-9, 1.2, 0.48e-12), pump_kick.kick(37, 1e-9, 1.2))
        nominal, larger = pump_kick.margins(0.32e-12), pump_kick.margins(0.48e-12)
        for (_, margin), (_, smaller) in zip(nominal, larger):
            self.assertLess(smaller, margin)
        # the loop gain is set for 2.2 MHz at nominal, so the ends of the gain range straddle it
        self.assertLess(nominal[0][0], 2.2e6)
        self.assertGreater(nominal[1][0], 2.2e6)

    def test_bad_input_fails(self):
        for units, width in ((0, 1e-9), (37, 0.0), (37, -1e-9)):
            with self.assertRaises(ValueError):
                pump_kick.kick(units, width, 1.2)


if __name__ == "__main__":
    unittest.main()
