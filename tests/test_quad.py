import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import quad  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 5e-12


def outputs(frequencies, shifts_deg):
    """Four sine outputs about 0.6 V, each band at its own frequency over quad's windows, with the
    outputs shifted by shifts_deg (one list a band)."""
    spans = [(0.0, quad.FIRST_NS * 1e-9)] + [(start * 1e-9, (start + quad.SEGMENT_NS) * 1e-9)
                                              for start in quad.starts(len(frequencies))[1:]]
    time = [index * STEP for index in range(int(spans[-1][1] / STEP) + 1)]
    columns = [[] for _ in range(4)]
    for moment in time:
        band = next(index for index, (low, high) in enumerate(spans) if moment <= high)
        for output in range(4):
            angle = 2 * math.pi * frequencies[band] * moment - math.radians(shifts_deg[band][output])
            columns[output].append(0.6 + 0.5 * math.sin(angle))
    return time, columns


class Windows(unittest.TestCase):
    def test_each_band_read_after_its_settling(self):
        found = quad.windows(3)
        self.assertEqual(len(found), 3)
        self.assertAlmostEqual(found[0][0], quad.FIRST_SETTLE_NS * 1e-9)
        self.assertAlmostEqual(found[0][1], quad.FIRST_NS * 1e-9)
        self.assertAlmostEqual(found[1][0], (quad.FIRST_NS + quad.SETTLE_NS) * 1e-9)
        self.assertAlmostEqual(found[2][1], quad.stop_ns(3) * 1e-9)

    def test_windows_hold_two_ring_cycles_at_the_lowest_frequency(self):
        # the first 0 deg edge can come up to one output period into the window
        for low, high in quad.windows(3):
            self.assertGreater(high - low, (2 * quad.RING_CYCLE + 1) / quad.LOWEST_HZ)

    def test_no_bands_fail(self):
        with self.assertRaises(ValueError):
            quad.windows(0)


class Readings(unittest.TestCase):
    def test_known_spacings_in_each_band(self):
        shifts = [[0, 92, 180, 270], [0, 90, 176, 270], [0, 90, 180, 273]]
        frequencies = [0.97e9, 0.88e9, 0.81e9]
        found = quad.band_readings(*outputs(frequencies, shifts), 0.6, 3)
        self.assertEqual(len(found), 3)
        expected = [[92, 88, 90, 90], [90, 86, 94, 90], [90, 90, 93, 87]]
        for (frequency, spacings, rings), target, wanted in zip(found, expected, frequencies):
            self.assertAlmostEqual(frequency / wanted, 1.0, places=4)
            self.assertGreaterEqual(rings, 2)
            for spacing, value in zip(spacings, target):
                self.assertAlmostEqual(spacing, value, delta=0.01)

    def test_band_outside_the_range_is_not_read(self):
        shifts = [[0, 90, 180, 270], [0, 97, 180, 270], [0, 90, 180, 270]]
        for frequencies in ([1.05e9, 0.88e9, 0.81e9], [0.97e9, 0.88e9, 0.70e9]):
            with self.subTest(frequencies=frequencies):
                found = quad.band_readings(*outputs(frequencies, shifts), 0.6, 3)
                outside = 0 if frequencies[0] > quad.HIGHEST_HZ else 2
                self.assertIsNone(found[outside][1])
                self.assertEqual(found[outside][2], 0)
                self.assertAlmostEqual(found[outside][0] / frequencies[outside], 1.0, places=4)
                self.assertAlmostEqual(measure.worst_departure(found[1][1], 90.0), 7.0, delta=0.01)

    def test_swapped_outputs_show(self):
        shifts = [[0, 270, 180, 90]] * 3
        time, columns = outputs([0.97e9, 0.88e9, 0.81e9], shifts)
        found = quad.band_readings(time, columns, 0.6, 3)
        self.assertAlmostEqual(measure.worst_departure(found[0][1], 90.0), 180.0, delta=0.01)

    def test_stopped_output_fails(self):
        time, columns = outputs([0.97e9, 0.88e9, 0.81e9], [[0, 90, 180, 270]] * 3)
        columns[2] = [0.0] * len(time)
        with self.assertRaises(measure.MeasureError):
            quad.band_readings(time, columns, 0.6, 3)

    def test_short_run_fails(self):
        time, columns = outputs([0.97e9, 0.88e9, 0.81e9], [[0, 90, 180, 270]] * 3)
        end = int(quad.windows(3)[2][0] / STEP) + 200
        with self.assertRaises(measure.MeasureError):
            quad.band_readings(time[:end], [column[:end] for column in columns], 0.6, 3)


class Deck(unittest.TestCase):
    def setUp(self):
        self.text = quad.deck(".include cells.spice\n", 1.2, os.path.join(CASES, "model_load_cells.spice"))
        self.lines = self.text.splitlines()

    def test_output_chain_stays_whole(self):
        for phase in (0, 90, 180, 270):
            self.assertIn(f"xbuf{phase} ph{phase} clk{phase} vdd 0 output_buffer", self.lines)
            self.assertIn(f"cl{phase} clk{phase} 0 200f", self.lines)

    def test_divider_and_prescalers_cut(self):
        self.assertFalse([line for line in self.lines if line.split()[-1:] in (["divider"], ["prescaler"])])
        self.assertFalse([line for line in self.lines if line.endswith(" div23_tspc")])
        self.assertEqual(len([line for line in self.lines if line.endswith(" div23_tspc_gates")]), 4)
        self.assertIn(".subckt div23_tspc_gates fin vdd vss", self.lines)
        self.assertEqual(len([line for line in self.lines if line.endswith(" prescaler_gates")]), 4)

    def test_step_ceiling_and_stop(self):
        self.assertIn(f"tran 10p {quad.stop_ns(3):.3f}n 0 20p", self.lines)

    def test_combined_nodes_start_at_their_mean(self):
        line = next(line for line in self.lines if "comb0" in line and line.startswith(".ic"))
        self.assertIn("v(xvco.comb0)=0.4500", line)
        self.assertIn("v(xvco.comb270)=0.4500", line)


if __name__ == "__main__":
    unittest.main()
