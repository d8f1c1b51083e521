import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import oscillator_tail  # noqa: E402

measure = oscillator_tail.measure
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.14
LOW_HZ = 0.70e9
HIGH_HZ = 0.75e9
TAU_S = 30e-9


def output_frequency(moment, up_tail, down_tail):
    """Low end, then the high end after the step up and the low end after the step down, each
    approached with an exponential tail of the given share of the step (positive past the target)."""
    up, down = oscillator_tail.step_times()
    step = HIGH_HZ - LOW_HZ
    if moment < up:
        return LOW_HZ
    if moment < down:
        return HIGH_HZ + up_tail * step * math.exp(-(moment - up) / TAU_S)
    return LOW_HZ - down_tail * step * math.exp(-(moment - down) / TAU_S)


def bias_level(moment, kick):
    up, down = oscillator_tail.step_times()
    if moment < up:
        return 0.0
    if moment < down:
        return kick * math.exp(-(moment - up) / TAU_S)
    return kick * math.exp(-(moment - up) / TAU_S) - kick * math.exp(-(moment - down) / TAU_S)


def write_run(path, up_tail, down_tail, step=20e-12, kicks=(0.012, 0.029)):
    """A wrdata table of the deck: the two gate biases, vctrl, an idle phase, supply and control
    currents, and six ring nodes 60 deg apart at a third of the output frequency."""
    stop = oscillator_tail.oscillator.stop_ns(4, oscillator_tail.HOLD_NS) * 1e-9
    phase, moment = 0.0, 0.0
    with open(path, "w") as handle:
        while moment <= stop + step / 2:
            values = [0.625 * VDD + bias_level(moment, kicks[0]), VDD + bias_level(moment, kicks[1]), 0.0, 0.0, 0.0, 0.0]
            values += [VDD / 2 + 0.4 * math.sin(phase - math.radians(60 * node)) for node in range(6)]
            handle.write(" ".join(f"{moment:.9e} {value:.9e}" for value in values) + "\n")
            phase += 2 * math.pi * output_frequency(moment, up_tail, down_tail) / 3 * step
            moment += step


class Tail(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "oscillator.dat")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_tails_both_ways(self):
        write_run(self.path, 0.04, -0.02)
        found = oscillator_tail.read(self.path, VDD)
        self.assertAlmostEqual(found["low_ghz"], 0.70, delta=2e-5)
        self.assertAlmostEqual(found["high_ghz"], 0.75, delta=2e-5)
        self.assertAlmostEqual(found["span_pct"], 100 * 0.05 / 0.70, delta=0.01)
        for delay in oscillator_tail.DELAYS_NS:
            shrink = math.exp(-delay * 1e-9 / TAU_S)
            self.assertAlmostEqual(found[f"up_{delay:.0f}ns_pct"], 4.0 * shrink, delta=0.03 + 0.03 * 4 * shrink)
            self.assertAlmostEqual(found[f"down_{delay:.0f}ns_pct"], -2.0 * shrink, delta=0.03 + 0.03 * 2 * shrink)
        self.assertAlmostEqual(found["worst_after_20ns_pct"], 4.0 * math.exp(-20 / 30), delta=0.1)

    def test_worst_picks_the_larger_tail_in_either_step(self):
        write_run(self.path, 0.01, -0.03)
        found = oscillator_tail.read(self.path, VDD)
        self.assertAlmostEqual(found["worst_after_20ns_pct"], -3.0 * math.exp(-20 / 30), delta=0.1)
        self.assertEqual(oscillator_tail.worst([{20.0: 0.2, 25.0: -0.1}, {20.0: -0.5}]), -0.5)
        self.assertEqual(oscillator_tail.worst([{20.0: -0.5}, {20.0: 0.2, 25.0: 0.7}]), 0.7)

    def test_bias_excursions(self):
        write_run(self.path, 0.0, 0.0, kicks=(0.012, 0.029))
        found = oscillator_tail.read(self.path, VDD)
        self.assertAlmostEqual(found["vvar_low_v"], 0.625 * VDD, delta=1e-6)
        self.assertAlmostEqual(found["vvar_high_v"], VDD, delta=1e-6)
        self.assertAlmostEqual(found["vvar_high_up_peak_mv"], 29.0, delta=0.1)
        self.assertAlmostEqual(found["vvar_low_up_peak_mv"], 12.0, delta=0.1)
        self.assertAlmostEqual(found["vvar_high_up_20ns_mv"], 29.0 * math.exp(-20 / 30), delta=0.1)
        self.assertLess(found["vvar_high_down_peak_mv"], -20.0)
        self.assertLess(found["vvar_low_down_peak_mv"], -8.0)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            oscillator_tail.read(os.path.join(CASES, "oscillator_tail_garbled.dat"), VDD)

    def test_short_table_fails(self):
        write_run(self.path, 0.04, -0.02)
        with open(self.path) as handle:
            lines = handle.readlines()
        with open(self.path, "w") as handle:
            handle.writelines(lines[: len(lines) * 2 // 3])
        with self.assertRaises(measure.MeasureError):
            oscillator_tail.read(self.path, VDD)

    def test_missing_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            oscillator_tail.read(os.path.join(self.folder, "none.dat"), VDD)

    def test_stopped_ring_fails(self):
        edges = [[0.0, 4e-9, 8e-9]] * 5 + [[0.0]]
        with self.assertRaises(measure.MeasureError):
            oscillator_tail.frequency_between(edges, 0.0, 10e-9)


class Sequence(unittest.TestCase):
    def test_window_ends_and_steps(self):
        bands, controls = oscillator_tail.sequence(1.2)
        self.assertEqual(bands, [21, 21, 21, 21])
        self.assertEqual([round(value, 6) for value in controls], [0.36, 0.36, 0.84, 0.36])
        up, down = oscillator_tail.step_times()
        self.assertAlmostEqual(up, 220e-9)
        self.assertAlmostEqual(down, 420e-9)


if __name__ == "__main__":
    unittest.main()
