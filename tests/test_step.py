import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import step  # noqa: E402


class Log(unittest.TestCase):
    def test_padded_step_lines(self):
        log = (" Reference value :  6.60e-07\n"
               "band_step   up from band 13 at 660.302 ns\n"
               "band_step down from band 14 at 2660.000 ns\n")
        self.assertEqual(step.logged_steps(log), [("up", "13", "660.302"), ("down", "14", "2660.000")])

    def test_no_step(self):
        self.assertEqual(step.logged_steps("monitor_reading divide 20 count 160 flag 0\n"), [])

    def test_code_shifts_in_order_with_sign(self):
        log = "code_shift 0 at 40.000 ns\nband_step up from band 13 at 660.302 ns\ncode_shift -1 at 700.000 ns\n"
        self.assertEqual(step.code_shifts(log), [0, -1])
        self.assertEqual(step.code_shifts("code_shift x at 1 ns\n"), [])


class Deck(unittest.TestCase):
    def test_bands_blend_on_the_step(self):
        deck = step.step_deck("* includes", 1.2, 10, [(9e8, 1e8, 0.0), (8.8e8, 1e8, 0.0)], (0.04, 0.05), 0.4e-12,
                              1e-10, [20.0, 40.0], {"vctrl": 0.37}, 200)
        self.assertIn("*(1-v(stepped_up))+", deck)
        self.assertIn("v(vctrl)=0.37000", deck)
        self.assertIn('sim_args=["step.vvp"]', deck)
        self.assertNotIn("xtrtol", deck)


if __name__ == "__main__":
    unittest.main()
