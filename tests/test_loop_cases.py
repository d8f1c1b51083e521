import math
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import simulate  # noqa: E402

VOLTS = [0.12, 0.36, 0.6, 0.84, 1.08]
CENTRE = 0.6
STEP = 1.02


def hertz(band, volts):
    """Bands 2 % apart, 1.0 GHz at band 20 and 0.6 V, 8 % over the window."""
    return 1.0e9 * STEP ** (20 - band) * (1 + 0.08 * (volts - CENTRE) / 0.48)


def edge_temperatures(target, linear, quadratic):
    """Every (temperature, band) inside -40 to 125 C that puts the target halfway between a band and the next
    at the centre tap."""
    found = []
    for band in range(63):
        factor = target / math.sqrt(hertz(band, CENTRE) * hertz(band + 1, CENTRE))
        roots = [(1 - factor) / -linear] if quadratic == 0 else []
        if quadratic:
            discriminant = linear * linear - 4 * quadratic * (1 - factor)
            if discriminant >= 0:
                roots = [(-linear + sign * math.sqrt(discriminant)) / (2 * quadratic) for sign in (-1, 1)]
        found += [(25 + root, band) for root in roots if -40 <= 25 + root <= 125]
    return found


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "needs Icarus Verilog")
class LoopCases(unittest.TestCase):
    """The closed-loop testbench on a made-up bank, with temperature factors of known shape."""

    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp())
        cls.bench = simulate.LoopBench(cls.folder / "run")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def parameters(self, name, linear, quadratic):
        folder = self.folder / name
        folder.mkdir()
        rows = ["# volts " + " ".join(f"{value:.4f}" for value in VOLTS)]
        rows += [f"{band} " + " ".join(f"{hertz(band, value):.6e}" for value in VOLTS) for band in range(64)]
        (folder / "osc_table.txt").write_text("\n".join(rows) + "\n")
        (folder / "plusargs.txt").write_text(
            "+vdd=1.2\n+window_low=0.36\n+window_high=0.84\n+tap_low=0.36\n+tap_centre=0.6\n+tap_high=0.84\n"
            f"+temp_coefficient={linear:.6e}\n+temp_coefficient2={quadratic:.6e}\n+temperature=25\n"
            "+base_capacitance=50\n")
        return folder

    def run_case(self, case, parameters, plusargs):
        try:
            return self.bench.run(case, parameters, plusargs, log_name=f"{parameters.name}_{case}.log")
        except simulate.CheckFailure as failure:
            return failure.figures

    def test_edge_beyond_the_pair_that_holds_the_target(self):
        # The factor bottoms out at 0.995 at 50 C. At 25 C the target lies between bands 20 and 21, whose
        # edge would need 0.9925, so the edge is found between bands 21 and 22, at about 3 C.
        linear, quadratic = -4e-4, 8e-6
        target = 0.9925 * math.sqrt(hertz(20, CENTRE) * hertz(21, CENTRE))
        self.assertLess(hertz(21, CENTRE), target)
        self.assertLess(target, hertz(20, CENTRE))
        parameters = self.parameters("minimum", linear, quadratic)
        figures = self.run_case("band_edge", parameters, {"divide": 20, "ref_frequency": target / 20})
        expected = min(edge_temperatures(target, linear, quadratic), key=lambda item: abs(item[0] - 25))
        self.assertEqual(figures["edge_found"], 1)
        self.assertEqual(figures["edge_band"], 21)
        self.assertEqual(expected[1], 21)
        self.assertAlmostEqual(figures["edge_temperature"], expected[0], delta=0.01)
        self.assertGreater(figures["edge_temperature"], 0)
        self.assertLess(figures["edge_temperature"], 10)
        self.assertIn("lock_us", figures)

    def test_flat_oscillator_has_no_edge(self):
        parameters = self.parameters("flat", 0.0, 1e-8)
        target = 0.9925 * math.sqrt(hertz(20, CENTRE) * hertz(21, CENTRE))
        self.assertEqual(edge_temperatures(target, 0.0, 1e-8), [])
        figures = self.bench.run("band_edge", parameters, {"divide": 20, "ref_frequency": target / 20})
        self.assertEqual(figures["edge_found"], 0)
        self.assertNotIn("lock_us", figures)
        self.assertNotIn("edge_temperature", figures)

    def test_drift_starts_at_the_end_that_moves_furthest(self):
        # a minimum near 18 C leaves 125 C furthest from the rest of the range, and the mirrored factor -40 C
        quadratic = 4e-6
        for name, linear, start in (("hot", 5e-5, 125), ("cold", -3.3e-4, -40)):
            parameters = self.parameters(name, linear, quadratic)
            figures = self.run_case("drift", parameters, {"temperature_ramp": 200})
            self.assertEqual(figures["drift_start_temperature"], start)

            # the target is the centre tap of the band nearest 1 GHz at the start
            factor = 1 + linear * (start - 25) + quadratic * (start - 25) ** 2
            band = min(range(64), key=lambda b: abs(hertz(b, CENTRE) * factor - 1e9))
            self.assertAlmostEqual(figures["target_ghz"], hertz(band, CENTRE) * factor * 1e-9, delta=1e-5)

    def test_monotonic_oscillator_starts_cold(self):
        parameters = self.parameters("monotonic", 1e-3, 0.0)
        figures = self.run_case("drift", parameters, {"temperature_ramp": 200})
        self.assertEqual(figures["drift_start_temperature"], -40)
        self.assertAlmostEqual(figures["drift_excursion_pct"], 100 * (1.1 / 0.935 - 1), delta=0.01)


if __name__ == "__main__":
    unittest.main()
