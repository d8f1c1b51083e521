import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import bias_settle  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
GAIN = 5.0  # per volt, 0.5 % a mV


def run(shape, release_us=bias_settle.RELEASE_US, stop_us=bias_settle.STOP_US, step=0.0):
    """A settle run sampled every 10 ns: vbn_ring from shape(t_us) in volts, the hold falling at
    release_us, vbn_ring stepping by step at the release."""
    time, vbn_ring, hold = [], [], []
    count = int(stop_us / 0.01) + 1
    for index in range(count):
        moment = index * 0.01
        time.append(moment * 1e-6)
        vbn_ring.append(shape(moment) + (step if moment > release_us else 0.0))
        hold.append(VDD if moment < release_us else 0.0)
    return time, vbn_ring, hold


class Figures(unittest.TestCase):
    def test_settled_hold(self):
        time, vbn_ring, hold = run(lambda moment: 0.5004, step=-0.0001)
        found = bias_settle.figures(time, vbn_ring, hold, 0.5, GAIN, VDD)
        self.assertAlmostEqual(found["settle_pct"], 0.0, places=9)
        self.assertAlmostEqual(found["offset_mv"], 0.4, places=6)
        self.assertAlmostEqual(found["offset_pct"], 0.2, places=6)
        self.assertAlmostEqual(found["release_mv"], -0.1, places=6)
        self.assertAlmostEqual(found["release_pct"], -0.05, places=6)

    def test_rising_bias(self):
        # 2 mV under the held value at the search's start, falling linearly to it at 10 us
        start = bias_settle.search_start_us()
        shape = lambda moment: 0.5 - 0.002 * max(0.0, (10.0 - max(moment, start)) / (10.0 - start))
        time, vbn_ring, hold = run(shape)
        found = bias_settle.figures(time, vbn_ring, hold, 0.5, GAIN, VDD)
        self.assertAlmostEqual(found["settle_mv"], -2.0, places=2)
        self.assertAlmostEqual(found["settle_pct"], 1.0, places=2)
        self.assertAlmostEqual(found["offset_mv"], -2.0, places=2)

    def test_worst_either_sign(self):
        start = bias_settle.search_start_us()
        for first, second in ((0.003, -0.001), (-0.001, 0.003)):
            shape = lambda moment, a=first, b=second: (0.5 + a if start <= moment < 5 else
                                                      0.5 + b if 5 <= moment < 8 else 0.5)
            found = bias_settle.figures(*run(shape), 0.5, GAIN, VDD)
            self.assertAlmostEqual(found["settle_mv"], 3.0, places=6)
            self.assertAlmostEqual(found["settle_pct"], 1.5, places=6)

    def test_before_search_not_counted(self):
        start = bias_settle.search_start_us()
        shape = lambda moment: 0.45 if moment < start - 0.05 else 0.5
        found = bias_settle.figures(*run(shape), 0.5, GAIN, VDD)
        self.assertAlmostEqual(found["settle_pct"], 0.0, places=9)

    def test_sign_of_gain(self):
        time, vbn_ring, hold = run(lambda moment: 0.5002)
        found = bias_settle.figures(time, vbn_ring, hold, 0.5, -GAIN, VDD)
        self.assertAlmostEqual(found["offset_pct"], -0.1, places=6)

    def test_hold_never_falls(self):
        time, vbn_ring, hold = run(lambda moment: 0.5)
        with self.assertRaises(measure.MeasureError):
            bias_settle.figures(time, vbn_ring, [VDD] * len(hold), 0.5, GAIN, VDD)

    def test_release_at_wrong_time(self):
        with self.assertRaises(measure.MeasureError):
            bias_settle.figures(*run(lambda moment: 0.5, release_us=8.0), 0.5, GAIN, VDD)

    def test_run_ends_at_release(self):
        time, vbn_ring, hold = run(lambda moment: 0.5, stop_us=bias_settle.RELEASE_US + 0.1)
        with self.assertRaises(measure.MeasureError):
            bias_settle.figures(time, vbn_ring, hold, 0.5, GAIN, VDD)


class OperatingPoint(unittest.TestCase):
    def test_read(self):
        self.assertAlmostEqual(bias_settle.operating_point("x\nop_vbn_ring = 4.892879e-01\n"), 0.4892879)

    def test_missing(self):
        with self.assertRaises(measure.MeasureError):
            bias_settle.operating_point("op_vbn_ring 0.48\n")

    def test_garbled(self):
        with self.assertRaises(ValueError):
            bias_settle.operating_point("op_vbn_ring = 0.4x8\n")


class Deck(unittest.TestCase):
    def test_hold_drives_the_cell(self):
        deck = bias_settle.deck("* header", 1.2, ["xtails tail vbn_ring 0 oscillator_core_tail"])
        self.assertIn("xdrive hold logic vdd 0 sg13g2_buf_1", deck)
        self.assertIn(" hold vdd 0 bias", deck)
        self.assertIn("13.0u 1.2 13.002u 0", deck)


if __name__ == "__main__":
    unittest.main()
