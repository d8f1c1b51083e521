import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import oscillator  # noqa: E402
import range as range_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def write_run(path, rings, step=5e-12):
    """A wrdata table of the deck: four idle clocks, supply and control currents, and six ring
    nodes 60 deg apart whose ring frequency changes at each segment start."""
    begin = oscillator.starts(len(rings), range_bench.SEGMENT_NS)
    stop = oscillator.stop_ns(len(rings), range_bench.SEGMENT_NS) * 1e-9
    phase, index, moment = 0.0, 0, 0.0
    with open(path, "w") as handle:
        while moment <= stop:
            while index + 1 < len(begin) and moment >= begin[index + 1] * 1e-9:
                index += 1
            values = [0.0] * 6
            values += [VDD / 2 + 0.4 * math.sin(phase - math.radians(60 * node)) for node in range(6)]
            handle.write(" ".join(f"{moment:.6e} {value:.6e}" for value in values) + "\n")
            phase += 2 * math.pi * rings[index] * step
            moment += step


class Sequence(unittest.TestCase):
    def test_slowest_band_leads_at_the_low_end(self):
        bands, controls = range_bench.sequence(1.2)
        self.assertEqual(bands, [63, 63, 0])
        self.assertEqual([round(value, 6) for value in controls], [0.36, 0.36, 0.84])

    def test_window_ends_follow_the_supply(self):
        _, controls = range_bench.sequence(1.14, low=0.35, high=0.65)
        self.assertAlmostEqual(controls[-2], 0.399)
        self.assertAlmostEqual(controls[-1], 0.741)


class Ends(unittest.TestCase):
    def read(self, rings):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "oscillator.dat")
            write_run(path, rings)
            return range_bench.ends(path, VDD)

    def test_three_times_the_ring_after_the_lead(self):
        lowest, highest = self.read([0.30e9, 0.25e9, 0.35e9])
        self.assertAlmostEqual(lowest / 0.75e9, 1.0, delta=3e-3)
        self.assertAlmostEqual(highest / 1.05e9, 1.0, delta=3e-3)

    def test_swapped_bands_come_out_swapped(self):
        lowest, highest = self.read([0.30e9, 0.35e9, 0.25e9])
        self.assertAlmostEqual(lowest / 1.05e9, 1.0, delta=3e-3)
        self.assertAlmostEqual(highest / 0.75e9, 1.0, delta=3e-3)

    def test_stopped_ring_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.read([0.30e9, 0.25e9, 0.0])

    def test_missing_or_garbled_run_fails(self):
        for path in (os.path.join(CASES, "no_such_run.dat"), os.path.join(CASES, "range_garbled.dat")):
            with self.assertRaises(measure.MeasureError):
                range_bench.ends(path, VDD)


if __name__ == "__main__":
    unittest.main()
