import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402
import tuning  # noqa: E402


def curve(volts):
    """A tuning curve of known slope: 1.0 GHz plus 200 MHz/V, plus 100 MHz/V^2 about 0.6 V."""
    return 1.0e9 + 200e6 * volts + 100e6 * (volts - 0.6) ** 2


class Sweep(unittest.TestCase):
    def test_points_straddle_every_centre(self):
        controls = tuning.sweep(1.2)
        self.assertEqual(len(controls), 6)
        for got, want in zip(controls, [0.30, 0.42, 0.54, 0.66, 0.78, 0.90]):
            self.assertAlmostEqual(got, want, places=9)

    def test_slope_of_a_known_curve(self):
        controls = tuning.sweep(1.2)
        gains = tuning.local_gains(controls, [curve(volts) for volts in controls], 1.2)
        # the slope of a parabola between two points equals its derivative midway
        for gain, share in zip(gains, tuning.CENTRES):
            self.assertAlmostEqual(gain / 1e6, 200 + 200 * (share * 1.2 - 0.6), places=6)

    def test_falling_curve_gives_negative_slope(self):
        controls = tuning.sweep(1.2)
        gains = tuning.local_gains(controls, [2e9 - curve(volts) for volts in controls], 1.2)
        self.assertTrue(all(gain < 0 for gain in gains))

    def test_missing_point_fails(self):
        controls = tuning.sweep(1.2)
        found = [curve(volts) for volts in controls]
        with self.assertRaises(measure.MeasureError):
            tuning.local_gains(controls[:-1], found[:-1], 1.2)
        with self.assertRaises(measure.MeasureError):
            tuning.local_gains(controls, found[:-1], 1.2)
        with self.assertRaises(measure.MeasureError):
            tuning.local_gains(controls, found, 1.14)


class Ratio(unittest.TestCase):
    def test_largest_over_smallest_in_any_order(self):
        for gains in ([100e6, 150e6, 120e6], [150e6, 120e6, 100e6], [120e6, 100e6, 150e6]):
            self.assertAlmostEqual(tuning.gain_ratio(gains), 1.5, places=12)

    def test_flat_curve_is_one(self):
        self.assertEqual(tuning.gain_ratio([2e8] * 5), 1.0)

    def test_flat_or_reversed_point_reads_the_cap(self):
        for gains in ([2e8, 0.0, 1e8], [1e8, -1e7, 2e8], [2e8, 1e5, 1e8]):
            self.assertEqual(tuning.gain_ratio(gains), tuning.CAP)

    def test_no_tuning_or_too_few_gains_fails(self):
        for gains in ([0.0, 0.0], [-2e8, -1e8], [2e8], []):
            with self.subTest(gains=gains), self.assertRaises(measure.MeasureError):
                tuning.gain_ratio(gains)


class Band(unittest.TestCase):
    @staticmethod
    def bank(band):
        """1/f^2 linear in the band: 1.4 GHz at band 0, 0.7 GHz at band 63."""
        first, last = 1 / 1.4e9 ** 2, 1 / 0.7e9 ** 2
        return (first + (last - first) * band / 63) ** -0.5

    def test_interpolates_between_probes(self):
        probes = [8, 16, 24, 32]
        want = min(range(64), key=lambda band: abs(self.bank(band) - 1.0e9))
        self.assertEqual(tuning.nearest_band(probes, [self.bank(band) for band in probes], 1.0e9, 63), want)
        self.assertEqual(tuning.nearest_band(probes[::-1], [self.bank(band) for band in probes[::-1]], 1.0e9, 63),
                         want)

    def test_extends_beyond_the_probes_and_holds_to_the_bank(self):
        probes = [8, 16]
        found = [self.bank(band) for band in probes]
        want = min(range(64), key=lambda band: abs(self.bank(band) - 0.8e9))
        self.assertEqual(tuning.nearest_band(probes, found, 0.8e9, 63), want)
        self.assertEqual(tuning.nearest_band(probes, found, 2.0e9, 63), 0)
        self.assertEqual(tuning.nearest_band(probes, found, 0.3e9, 63), 63)

    def test_garbled_probe_fails(self):
        for bands, found in (([8, 16], [1.2e9, 1.3e9]), ([8, 16], [1.2e9, 0.0]), ([8], [1.2e9]),
                             ([8, 16], [1.2e9])):
            with self.subTest(found=found), self.assertRaises(measure.MeasureError):
                tuning.nearest_band(bands, found, 1.0e9, 63)


class Bands(unittest.TestCase):
    def test_each_band_swept_in_turn(self):
        bands, controls = tuning.band_sweeps([40, 20], 1.2, (0.3, 0.5, 0.7))
        self.assertEqual(bands, [40] * 6 + [20] * 6)
        self.assertEqual(controls[:6], controls[6:])
        self.assertAlmostEqual(controls[0], 0.30, places=9)
        self.assertAlmostEqual(controls[5], 0.90, places=9)

    def test_gains_kept_apart_by_band(self):
        chosen = [40, 20]
        bands, controls = tuning.band_sweeps(chosen, 1.2, (0.3, 0.5, 0.7))
        found = [curve(volts) + (0.0 if band == 40 else 300e6 + 100e6 * volts) for band, volts in zip(bands, controls)]
        first, second = tuning.split_gains(found, chosen, 1.2, (0.3, 0.5, 0.7))
        for share, low, high in zip((0.3, 0.5, 0.7), first, second):
            self.assertAlmostEqual(low / 1e6, 200 + 200 * (share * 1.2 - 0.6), places=6)
            self.assertAlmostEqual((high - low) / 1e6, 100, places=6)

    def test_lead_segments_run_and_dropped(self):
        chosen = [40, 20]
        bands, controls = tuning.band_sweeps(chosen, 1.2, (0.3, 0.5, 0.7), lead=2)
        self.assertEqual(bands, [40] * 8 + [20] * 8)
        self.assertEqual(controls[:3], [controls[2]] * 3)
        self.assertAlmostEqual(controls[8], 0.30, places=9)
        # lead segments read far off, as a ring still starting would, and must not reach the gains
        found = [curve(volts) for volts in controls]
        found[0] = found[1] = found[8] = found[9] = 1e6
        first, second = tuning.split_gains(found, chosen, 1.2, (0.3, 0.5, 0.7), lead=2)
        for share, gain in zip((0.3, 0.5, 0.7), first):
            self.assertAlmostEqual(gain / 1e6, 200 + 200 * (share * 1.2 - 0.6), places=6)
        self.assertEqual(first, second)

    def test_short_run_fails(self):
        bands, controls = tuning.band_sweeps([40, 20], 1.2, (0.3, 0.5, 0.7))
        with self.assertRaises(measure.MeasureError):
            tuning.split_gains([curve(volts) for volts in controls[:-1]], [40, 20], 1.2, (0.3, 0.5, 0.7))



CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class BandTable(unittest.TestCase):
    def test_written_table_reads_back(self):
        low = [1.9e9 - 15e6 * band for band in range(64)]
        high = [value + 90e6 for value in low]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, tuning.BAND_TABLE)
            tuning.write_band_table(path, "16c5ea3", "fast_1p26V_m40C", 0.378, 0.882, low, high)
            table = tuning.read_band_table(path)
        self.assertEqual((table["commit"], table["corner"]), ("16c5ea3", "fast_1p26V_m40C"))
        self.assertEqual(table["window"], (0.378, 0.882))
        self.assertAlmostEqual(table["low"][0], 1.9e9, delta=1e3)
        self.assertAlmostEqual(table["high"][63], 1.9e9 - 15e6 * 63 + 90e6, delta=1e3)
        self.assertGreater(table["low"][10], table["low"][11])

    def test_case_table_keeps_low_and_high_apart(self):
        table = tuning.read_band_table(os.path.join(CASES, "tune_bands_good.txt"))
        self.assertAlmostEqual(table["low"][1] / 1e9, 1.8772, places=6)
        self.assertAlmostEqual(table["high"][1] / 1e9, 1.989832, places=6)

    def test_bad_tables_fail(self):
        names = ["tune_bands_garbled.txt", "tune_bands_short.txt", "tune_bands_no_commit.txt", "table_empty.dat",
                 "no_such_table.txt"]
        for name in names:
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                tuning.read_band_table(os.path.join(CASES, name))

    def test_bands_out_of_order_fail(self):
        with open(os.path.join(CASES, "tune_bands_good.txt")) as handle:
            lines = handle.read().splitlines()
        lines[10], lines[11] = lines[11], lines[10]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "swapped.txt")
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            with self.assertRaises(measure.MeasureError):
                tuning.read_band_table(path)


if __name__ == "__main__":
    unittest.main()
