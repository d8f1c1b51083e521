import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lib"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def sampled(function, stop, step):
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    return time, [function(moment) for moment in time]


def square(period, duty, delay=0.0):
    return lambda moment: 1.0 if ((moment - delay) % period) < duty * period else 0.0


class Tables(unittest.TestCase):
    def test_good_table(self):
        time, (first, second) = measure.read_table(os.path.join(CASES, "table_good.dat"), 2)
        self.assertEqual(time, [0.0, 1e-9, 2e-9])
        self.assertEqual(first, [0.0, 1.0, 0.0])
        self.assertEqual(second, [1e-3, 1e-3, 3e-3])

    def test_bad_tables_fail(self):
        for name in ("table_garbled.dat", "table_short_row.dat", "table_empty.dat", "missing.dat"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_table(os.path.join(CASES, name), 2)


class HeadedTables(unittest.TestCase):
    def test_header_and_numbered_rows(self):
        header, rows = measure.read_headed(os.path.join(CASES, "lock_transient_good.txt"), ("commit", "corner"), 3)
        self.assertEqual(header, {"commit": ["6f7d70e"], "corner": ["typ_1p20V_25C"]})
        self.assertEqual(rows[0], (5, ["0.000", "2.00000", "0.60000"]))

    def test_missing_header_wrong_width_or_file_fail(self):
        good = os.path.join(CASES, "lock_transient_good.txt")
        with self.assertRaises(measure.MeasureError):
            measure.read_headed(good, ("commit", "window"), 3)
        with self.assertRaises(measure.MeasureError):
            measure.read_headed(good, ("commit",), 2)
        with self.assertRaises(measure.MeasureError):
            measure.read_headed(os.path.join(CASES, "missing.txt"), ("commit",), 3)


class Edges(unittest.TestCase):
    def test_sine_frequency(self):
        time, value = sampled(lambda moment: math.sin(2 * math.pi * 1e9 * moment), 20e-9, 5e-12)
        edges = measure.crossings(time, value, 0.0)
        self.assertAlmostEqual(measure.frequency(edges) / 1e9, 1.0, places=3)

    def test_rising_and_falling_edges_differ(self):
        time, value = sampled(square(10e-9, 0.3, delay=1e-9), 50e-9, 10e-12)
        rising = measure.crossings(time, value, 0.5, rising=True)
        falling = measure.crossings(time, value, 0.5, rising=False)
        self.assertAlmostEqual(rising[0], 1e-9, delta=20e-12)
        self.assertAlmostEqual(falling[0], 4e-9, delta=20e-12)

    def test_error_sign(self):
        reference = [index * 20e-9 for index in range(5)]
        late = [edge + 1e-9 for edge in reference]
        early = [edge - 1e-9 for edge in reference]
        self.assertAlmostEqual(measure.edge_errors(reference, late)[2], 1e-9)
        self.assertAlmostEqual(measure.edge_errors(reference, early)[2], -1e-9)

    def test_lock_error_takes_worst_in_both_orders(self):
        reference = [index * 20e-9 for index in range(25)]
        for offsets in ([0.1e-9, -0.3e-9], [-0.3e-9, 0.1e-9]):
            feedback = [edge + offsets[index % 2] for index, edge in enumerate(reference)]
            self.assertAlmostEqual(measure.lock_error(reference, feedback, 20), 0.3e-9)

    def test_lock_error_looks_only_at_last_cycles(self):
        reference = [index * 20e-9 for index in range(30)]
        feedback = [edge + (2e-9 if index < 10 else 0.1e-9) for index, edge in enumerate(reference)]
        self.assertAlmostEqual(measure.lock_error(reference, feedback, 20), 0.1e-9)

    def test_lock_error_needs_edges(self):
        reference = [index * 20e-9 for index in range(10)]
        with self.assertRaises(measure.MeasureError):
            measure.lock_error(reference, reference, 20)

    def test_lock_error_refuses_missing_feedback(self):
        reference = [index * 20e-9 for index in range(25)]
        feedback = [index * 40e-9 for index in range(25)]
        with self.assertRaises(measure.MeasureError):
            measure.lock_error(reference, feedback, 20)


class Power(unittest.TestCase):
    def test_constant_and_ramp(self):
        time = [0.0, 1e-9, 2e-9, 3e-9]
        self.assertAlmostEqual(measure.mean_power(time, [1e-3] * 4, 1.2, 0.0, 3e-9), 1.2e-3)
        self.assertAlmostEqual(measure.mean_power(time, [0.0, 1e-3, 2e-3, 3e-3], 1.0, 1e-9, 3e-9), 2e-3)

    def test_window_outside_data(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean_power([0.0, 1e-9], [1e-3, 1e-3], 1.2, 0.0, 2e-9)


class Phases(unittest.TestCase):
    def phases(self, shifts_deg):
        period = 1e-9
        return [[index * period + shift / 360.0 * period for index in range(12)] for shift in shifts_deg]

    def test_exact_quadrature(self):
        spacings, patterns = measure.spacings_deg(self.phases([0, 90, 180, 270]), 1)
        self.assertEqual(patterns, 11)
        for spacing in spacings:
            self.assertAlmostEqual(spacing, 90.0, places=6)

    def test_skewed_phase_in_both_orders(self):
        for shifts, worst in (([0, 95, 180, 270], 5.0), ([0, 90, 174, 270], 6.0)):
            spacings, _ = measure.spacings_deg(self.phases(shifts), 3)
            self.assertAlmostEqual(measure.worst_departure(spacings, 90.0), worst, places=6)

    def test_swapped_phases_show(self):
        spacings, _ = measure.spacings_deg(self.phases([0, 270, 180, 90]), 3)
        self.assertAlmostEqual(measure.worst_departure(spacings, 90.0), 180.0, places=6)


# each output cycle of a ring cycle has its own period and spacings
JITTER_DEG = [0.0, 20.0, -15.0]
SWINGS_DEG = [[4.0, -6.0, 2.0], [-6.0, 6.0, 0.0], [0.0, 5.0, -5.0]]


def ring_pattern(means_deg, cycles, first=0):
    """Rising edges of four outputs whose pair spacings average means_deg over each ring cycle."""
    period = 1e-9
    phases = [[] for _ in range(4)]
    for cycle in range(first, first + cycles):
        step = cycle % 3
        edge = cycle + JITTER_DEG[step] / 360.0
        phases[0].append(edge * period)
        for pair in range(3):
            edge += (means_deg[pair] + SWINGS_DEG[pair][step]) / 360.0
            phases[pair + 1].append(edge * period)
    return phases


def plain_mean_deg(phases, pair, cycles):
    period = 1e-9
    delays = [min(other - edge for other in phases[(pair + 1) % 4] if other > edge) for edge in phases[pair][:cycles]]
    return 360.0 * sum(delays) / len(delays) / period


class RingCycles(unittest.TestCase):
    MEANS = [96.0, 86.0, 90.0, 88.0]

    def test_partial_ring_cycle_reads_wrong(self):
        phases = ring_pattern(self.MEANS, 12)
        self.assertAlmostEqual(plain_mean_deg(phases, 3, 6), 88.0, places=6)
        self.assertGreater(abs(plain_mean_deg(phases, 3, 4) - 88.0), 5.0)

    def test_whole_ring_cycles_read_right(self):
        for cycles in range(7, 13):
            for first in range(3):
                with self.subTest(cycles=cycles, first=first):
                    spacings, patterns = measure.spacings_deg(ring_pattern(self.MEANS, cycles, first), 3)
                    self.assertEqual(patterns, (cycles - 1) // 3)
                    for spacing, mean in zip(spacings, self.MEANS):
                        self.assertAlmostEqual(spacing, mean, places=6)
                    self.assertAlmostEqual(sum(spacings), 360.0, places=6)

    def test_worst_in_both_orders(self):
        for means, worst in (([96.0, 86.0, 90.0, 88.0], 6.0), ([94.0, 83.0, 90.0, 93.0], 7.0)):
            with self.subTest(means=means):
                spacings, _ = measure.spacings_deg(ring_pattern(means, 9), 3)
                self.assertAlmostEqual(measure.worst_departure(spacings, 90.0), worst, places=6)

    def test_swapped_order_breaks_the_sum(self):
        phases = ring_pattern(self.MEANS, 9)
        spacings, _ = measure.spacings_deg([phases[0], phases[3], phases[2], phases[1]], 3)
        self.assertGreater(abs(sum(spacings) - 360.0), 300.0)
        self.assertGreater(measure.worst_departure(spacings, 90.0), 90.0)

    def test_fewer_than_two_ring_cycles_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.spacings_deg(ring_pattern(self.MEANS, 6), 3)
        spacings, patterns = measure.spacings_deg(ring_pattern(self.MEANS, 7), 3)
        self.assertEqual(patterns, 2)

    def test_garbled_edges_fail(self):
        phases = ring_pattern(self.MEANS, 9)
        missing = [phases[0], phases[1][:4] + phases[1][5:], phases[2], phases[3]]
        extra = [phases[0], phases[1], sorted(phases[2] + [phases[2][3] + 0.1e-9]), phases[3]]
        backwards = [phases[0], phases[1], phases[2][::-1], phases[3]]
        not_a_number = [phases[0], phases[1], phases[2], phases[3][:2] + [math.nan] + phases[3][3:]]
        empty = [phases[0], [], phases[2], phases[3]]
        for name, garbled in (("missing", missing), ("extra", extra), ("backwards", backwards),
                              ("nan", not_a_number), ("empty", empty), ("one phase", phases[:1])):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.spacings_deg(garbled, 3)


if __name__ == "__main__":
    unittest.main()


class Overlaps(unittest.TestCase):
    def test_two_lsb_swing_gives_full_overlap(self):
        low = [1.00, 0.98, 0.96]
        high = [value + 0.04 for value in low]
        for share in measure.band_overlaps(low, high):
            self.assertAlmostEqual(share, 100.0)

    def test_overlap_in_both_orders(self):
        low = [1.00, 0.98, 0.96]
        for high, expected in (([1.03, 1.006, 1.00], [30.0, 100.0]), ([1.04, 1.02, 0.986], [100.0, 30.0])):
            for share, want in zip(measure.band_overlaps(low, high), expected):
                self.assertAlmostEqual(share, want)

    def test_gap_is_negative(self):
        low = [1.00, 0.98]
        self.assertAlmostEqual(measure.band_overlaps(low, [1.01, 0.99])[0], -50.0)

    def test_non_monotonic_pair(self):
        self.assertIsNone(measure.band_overlaps([0.98, 1.0], [1.0, 1.02])[0])

    def test_unequal_lists_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.band_overlaps([1.0, 0.9], [1.0])
