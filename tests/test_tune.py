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
        self.assertEqual(decks[1][0][:6], [14, 14, 15, 15, 16, 16])
        self.assertEqual(decks[3][0][-2:], [63, 63])
        self.assertEqual([len(bands) for bands, _ in decks], [32, 36, 36, 36])

    def test_every_segment_finds_its_band_and_window_end(self):
        decks = chunk_decks(0.3, 0.7)
        for band in range(tune.BANDS):
            for end, control in enumerate((0.3, 0.7)):
                chunk, index = tune.oscillator.locate(2 * band + end, tune.CHUNK_SEGMENTS, tune.LEAD_SEGMENTS)
                bands, controls = decks[chunk]
                self.assertEqual((bands[index], controls[index]), (band, control))

    def test_load_reads_the_step_into_the_high_end(self):
        # band 16 high is segment 5 of its chunk's deck, 72 to 85 ns
        time = [index * 1e-9 for index in range(371)]
        runs = []
        for chunk in range(tune.CHUNKS):
            current = [-(chunk + 1) * 1e-4 if 72e-9 <= moment <= 85e-9 else 0.0 for moment in time]
            runs.append((time, current))
        want = (2 + 3 + 4) / 3 * 1e-4 * 6e-9 / 0.4 * 1e12
        self.assertAlmostEqual(tune.vctrl_load(runs, 0.3, 0.7), want, places=9)

    def test_missing_or_short_run_fails(self):
        time = [index * 1e-9 for index in range(371)]
        whole = (time, [0.0] * len(time))
        short = (time[:65], [0.0] * 65)
        for runs in ([whole] * 3, [whole, short, whole, whole], [whole] * 3 + [short]):
            with self.subTest(runs=len(runs)), self.assertRaises(tune.measure.MeasureError):
                tune.vctrl_load(runs, 0.3, 0.7)


if __name__ == "__main__":
    unittest.main()
