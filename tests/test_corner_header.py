import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import corner_header  # noqa: E402


class Crossings(unittest.TestCase):
    def test_slow_cold_with_one_passive_corner(self):
        chosen = corner_header.crossing("ss_1p14V_m40C_bcs")
        self.assertEqual((chosen["process"], chosen["vdd"], chosen["temp"], chosen["res"], chosen["cap"]),
                         ("ss", 1.14, -40, "bcs", "bcs"))

    def test_fast_hot_with_res_and_cap_apart(self):
        chosen = corner_header.crossing("ff_1p26V_125C_wcs_bcs")
        self.assertEqual((chosen["process"], chosen["vdd"], chosen["temp"], chosen["res"], chosen["cap"]),
                         ("ff", 1.26, 125, "wcs", "bcs"))

    def test_no_suffix_means_typical_passives(self):
        chosen = corner_header.crossing("tt_1p20V_25C")
        self.assertEqual((chosen["res"], chosen["cap"]), ("typ", "typ"))

    def test_header_lines(self):
        if "PDK_ROOT" not in os.environ:
            self.skipTest("PDK_ROOT not set")
        text = corner_header.header("ff_1p14V_125C_wcs")
        self.assertIn("cornerMOSlv.lib mos_ff", text)
        self.assertIn("cornerRES.lib res_wcs", text)
        self.assertIn("cornerCAP.lib cap_wcs", text)
        self.assertIn(".temp 125", text)
        self.assertIn(".param vdd=1.14", text)

    def test_limits_corner_keeps_its_passives(self):
        if "PDK_ROOT" not in os.environ:
            self.skipTest("PDK_ROOT not set")
        text = corner_header.header("slow_1p14V_125C")
        self.assertIn("res_wcs", text)
        self.assertIn(".temp 125", text)

    def test_bad_names_fail(self):
        for name in ("ss_1p14_m40C", "xx_1p14V_m40C", "ss_1p14V_m40C_hot", "ss_1p14V_200C", "slow", ""):
            with self.subTest(name=name), self.assertRaises(ValueError):
                corner_header.crossing(name)
        with self.assertRaises(SystemExit):
            corner_header.header("ss_1p14V_m40")


if __name__ == "__main__":
    unittest.main()
