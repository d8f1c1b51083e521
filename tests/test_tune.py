import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import tune  # noqa: E402


def chunk_decks(low, high):
    bands, controls = tune.sequence(low, high)
    spans = [tune.oscillator.chunk_segments(chunk, tune.SEGMENTS, tune.CHUNK_SEGMENTS, tune.LEAD_SEGMENTS)
             for chunk in range(tune.CHUNKS)]
    return [(bands[begin:end], controls[begin:end]) for begin, end in spans]


class Chunks(unittest.TestCase):
    def test_decks_cover_their_bands_after_two_lead_bands(self):
        decks = chunk_decks(0.3, 0.7)
        self.assertEqual(decks[0][0][:3], [0, 0, 1])
        self.assertEqual(decks[0][0][-2:], [31, 31])
        self.assertEqual(decks[1][0][:6], [30, 30, 31, 31, 32, 32])
        self.assertEqual(decks[1][1][:6], [0.3, 0.7] * 3)
        self.assertEqual(decks[1][0][-2:], [63, 63])
        self.assertEqual([len(bands) for bands, _ in decks], [64, 68])

    def test_every_segment_finds_its_band_and_window_end(self):
        decks = chunk_decks(0.3, 0.7)
        for band in range(tune.BANDS):
            for end, control in enumerate((0.3, 0.7)):
                chunk, index = tune.oscillator.locate(2 * band + end, tune.CHUNK_SEGMENTS, tune.LEAD_SEGMENTS)
                bands, controls = decks[chunk]
                self.assertEqual((bands[index], controls[index]), (band, control))

    def test_load_reads_the_step_into_the_high_end(self):
        # band 16 high is segment 33 of the first deck, 436 to 449 ns, and bands 32 and 48 high are
        # segments 5 and 37 of the second, 72 to 85 and 488 to 501 ns
        time = [index * 1e-9 for index in range(900)]
        pulses = [[(436e-9, 449e-9, 2e-4)], [(72e-9, 85e-9, 3e-4), (488e-9, 501e-9, 5e-4)]]
        runs = [(time, [-sum(level for begin, end, level in chunk if begin <= moment <= end) for moment in time])
                for chunk in pulses]
        want = (2 + 3 + 5) / 3 * 1e-4 * 6e-9 / 0.4 * 1e12
        self.assertAlmostEqual(tune.vctrl_load(runs, 0.3, 0.7), want, places=9)
        runs.reverse()
        self.assertNotAlmostEqual(tune.vctrl_load(runs, 0.3, 0.7), want, places=3)

    def test_missing_or_short_run_fails(self):
        time = [index * 1e-9 for index in range(900)]
        whole = (time, [0.0] * len(time))
        short = (time[:65], [0.0] * 65)
        for runs in ([whole], [whole] * 3, [short, whole], [whole, short]):
            with self.subTest(runs=len(runs)), self.assertRaises(tune.measure.MeasureError):
                tune.vctrl_load(runs, 0.3, 0.7)


if __name__ == "__main__":
    unittest.main()
