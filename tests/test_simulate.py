import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import simulate  # noqa: E402



class ParseFigures(unittest.TestCase):
    def test_figures_and_signs(self):
        text = "lock_us = 18.059\nband = 24\nfrequency_error_ppm = -34.5\nnoise line\nchecks = 6\n"
        figures, failures = simulate.parse_figures(text)
        self.assertEqual(figures["lock_us"], 18.059)
        self.assertEqual(figures["band"], 24)
        self.assertEqual(figures["frequency_error_ppm"], -34.5)
        self.assertEqual(failures, [])

    def test_failure_lines(self):
        text = ("ASSERTION FAILED: drift: cycle slip during the ramp\n"
                "ERROR: model/tests/loop_tb.sv:12: bad\ndrift_slips = 2\n")
        figures, failures = simulate.parse_figures(text)
        self.assertEqual(len(failures), 2)
        self.assertEqual(figures["drift_slips"], 2)

    def test_garbled_figure_fails(self):
        with self.assertRaises(simulate.SimulationError):
            simulate.parse_figures("lock_us = 1.2.3\n")
        with self.assertRaises(simulate.SimulationError):
            simulate.parse_figures("lock_us = nan\n")


class ReadParameters(unittest.TestCase):
    def write(self, folder, plusargs, table=True):
        (folder / "plusargs.txt").write_text(plusargs)
        if table:
            (folder / "osc_table.txt").write_text("# volts 0 1\n")

    def test_good_set(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, "# note\n+vdd=1.2\n\n+r1=12000\n")
            plusargs = simulate.read_parameters(folder)
            self.assertEqual(plusargs[:2], ["+vdd=1.2", "+r1=12000"])
            self.assertTrue(plusargs[2].startswith("+osc_table=") and plusargs[2].endswith("osc_table.txt"))

    def test_garbled_and_missing_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            self.write(folder, "+vdd=1.2\nr1 12000\n")
            with self.assertRaises(simulate.SimulationError):
                simulate.read_parameters(folder)
            self.write(folder, "+vdd=one\n")
            with self.assertRaises(simulate.SimulationError):
                simulate.read_parameters(folder)
            (folder / "osc_table.txt").unlink()
            self.write(folder, "+vdd=1.2\n", table=False)
            with self.assertRaises(simulate.SimulationError):
                simulate.read_parameters(folder)

    def test_extra_plusargs_keep_their_order(self):
        self.assertEqual(simulate.format_plusargs({"divide": 16, "temperature": -40}),
                         ["+divide=16", "+temperature=-40"])
        self.assertEqual(simulate.format_plusargs(["divide=20", "+start_phase=3"]),
                         ["+divide=20", "+start_phase=3"])


class RunChecks(unittest.TestCase):
    """A stand-in testbench that prints a fixed log, so the run's verdicts are known."""

    def bench(self, folder, body):
        source = folder / "stand_in.sv"
        source.write_text("module stand_in;\n  initial begin\n" + body + "    $finish;\n  end\nendmodule\n")
        return simulate.LoopBench(folder / "run", sources=[source])

    def parameters(self, folder):
        (folder / "plusargs.txt").write_text("+vdd=1.2\n+base_capacitance=40.5\n")
        (folder / "osc_table.txt").write_text("# volts 0 1\n")
        return folder

    def test_pass_fail_and_missing(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameters = self.parameters(folder)
            good = self.bench(folder, '    $display("lock_us = 12.5");\n    $display("band = 3");\n'
                                      '    $display("code = 8");\n    $display("frequency_error_ppm = 1");\n'
                                      '    $display("release_to_100ppm_us = 1.5");\n'
                                      '    $display("release_to_flag_us = 2.1");\n'
                                      '    $display("checks = 6");\n    $display("checks_failed = 0");\n')
            self.assertEqual(good.run("lock", parameters)["lock_us"], 12.5)
            with self.assertRaises(simulate.SimulationError):
                good.run("drift", parameters)

        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameters = self.parameters(folder)
            failing = self.bench(folder, '    $display("ASSERTION FAILED: drift: cycle slip");\n'
                                         '    $display("drift_slips = 1");\n    $display("drift_lost = 0");\n'
                                         '    $display("drift_recover_us = 0.4");\n'
                                         '    $display("drift_code_misses = 0");\n'
                                         '    $display("checks = 7");\n    $display("checks_failed = 1");\n')
            with self.assertRaises(simulate.CheckFailure) as caught:
                failing.run("drift", parameters)
            self.assertEqual(caught.exception.figures["drift_slips"], 1)

    def test_compiled_parameter_required(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameters = self.parameters(folder)
            self.assertEqual(simulate.compiled_parameters(parameters), {"BASE_CAPACITANCE": 40.5})
            (folder / "plusargs.txt").write_text("+vdd=1.2\n")
            bench = self.bench(folder, '    $display("checks = 0");\n    $display("checks_failed = 0");\n')
            with self.assertRaises(simulate.SimulationError):
                bench.run("lock", parameters, expect=())

    def test_compile_error_raises(self):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            parameters = self.parameters(folder)
            broken = self.bench(folder, "    this is not verilog;\n")
            with self.assertRaises(simulate.SimulationError) as caught:
                broken.run("lock", parameters)
            self.assertNotIsInstance(caught.exception, simulate.CheckFailure)


if __name__ == "__main__":
    unittest.main()
