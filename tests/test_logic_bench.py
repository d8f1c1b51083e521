import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import logic  # noqa: E402


class PowerUpWorst(unittest.TestCase):
    def test_slowest_lock_in_both_orders(self):
        early, late = {"lock_us": 14.2, "cal_fail": 0}, {"lock_us": 17.9, "cal_fail": 0}
        self.assertEqual(logic.power_up_worst([early, late]), 17.9)
        self.assertEqual(logic.power_up_worst([late, early]), 17.9)

    def test_cal_fail_or_no_lock_gives_the_time_out(self):
        self.assertEqual(logic.power_up_worst([{"lock_us": 3.7, "cal_fail": 1}, {"lock_us": 14.2, "cal_fail": 0}]),
                         logic.NO_LOCK_US)
        self.assertEqual(logic.power_up_worst([{"lock_us": 14.2, "cal_fail": 0}, {"lock_us": 90.0, "cal_fail": 0}]),
                         logic.NO_LOCK_US)

    def test_missing_figures_fail(self):
        with self.assertRaises(logic.simulate.SimulationError):
            logic.power_up_worst([{"lock_us": 14.2}])
        with self.assertRaises(logic.simulate.SimulationError):
            logic.power_up_worst([])


if __name__ == "__main__":
    unittest.main()
