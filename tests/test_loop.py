import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import loop  # noqa: E402
import pump_charge  # noqa: E402

VDD = 1.2


def square(time, hertz, delay):
    """0 or vdd with rising edges at delay + k / hertz."""
    phase = (time - delay) * hertz
    return VDD if phase - math.floor(phase) < 0.5 else 0.0


def write_offset(folder, output_hz, control, feedback_delay):
    """A loop offset run's table: ph0, vctrl and fb_clk every 10 ps for 70 ns."""
    lines = []
    for index in range(7001):
        time = index * 10e-12
        values = (square(time, output_hz, 0.25e-9), control, square(time, 50e6, feedback_delay))
        lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    with open(os.path.join(folder, "loop.dat"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Offset(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_ratio_and_edges_after_the_start(self):
        write_offset(self.folder, 1.002e9, 0.6, 3.1e-9)
        table = [(0.36, 0.95e9), (0.6, 1.0e9), (0.84, 1.05e9)]
        ratio, volts, hertz, edges = loop.loop_offset(self.folder, VDD, table)
        self.assertAlmostEqual(ratio, 1.002, delta=5e-4)
        self.assertAlmostEqual(volts, 0.6, places=6)
        self.assertAlmostEqual(hertz / 1e9, 1.002, delta=5e-4)
        self.assertAlmostEqual(edges[0] * 1e9, 63.1, delta=0.02)

    def test_feedback_that_never_rises_after_the_start_fails(self):
        write_offset(self.folder, 1.0e9, 0.6, 45e-9 - 20e-9 * 3)
        table = [(0.36, 0.95e9), (0.6, 1.0e9), (0.84, 1.05e9)]
        edges = loop.loop_offset(self.folder, VDD, table)[3]
        self.assertAlmostEqual(edges[0] * 1e9, 65.0, delta=0.02)
        with open(os.path.join(self.folder, "loop.dat")) as handle:
            rows = handle.read().splitlines()
        with open(os.path.join(self.folder, "loop.dat"), "w") as handle:
            handle.write("\n".join(rows[:6400]) + "\n")
        with self.assertRaises(loop.measure.MeasureError):
            loop.loop_offset(self.folder, VDD, table)

    def test_garbled_table_fails(self):
        with open(os.path.join(self.folder, "loop.dat"), "w") as handle:
            handle.write("0 0 0 0.6\n1e-11 1.2 1e-11 0.6\n")
        with self.assertRaises(loop.measure.MeasureError):
            loop.loop_offset(self.folder, VDD, [(0.36, 0.95e9), (0.6, 1.0e9)])


class OscillatorDecks(unittest.TestCase):
    def test_decks_carry_the_cut_loads(self):
        loads = loop.oscillator.input_loads(os.path.join(HERE, "cases", "johnson_cells.spice"))
        decks = [loop.probe_deck("* includes", VDD, loads), loop.fit_deck("* includes", VDD, 13, 0.62, loads)]
        for deck in decks:
            instances = [line for line in deck.splitlines() if line.startswith("x")]
            self.assertEqual(sum(line.endswith(" prescaler_gates") for line in instances), 4)
            self.assertFalse([line for line in instances if line.endswith((" divider", " prescaler"))])


class Transistor(unittest.TestCase):
    def test_nearest_tap_in_both_orders(self):
        self.assertEqual(loop.preset_tap(VDD, 0.37), 0)
        self.assertEqual(loop.preset_tap(VDD, 0.634), 1)
        self.assertEqual(loop.preset_tap(VDD, 0.83), 2)
        self.assertEqual(loop.preset_tap(VDD, 0.47), 0)
        self.assertEqual(loop.preset_tap(VDD, 0.49), 1)

    def test_reference_sits_on_the_held_edge_less_the_static_error(self):
        deck, release_ns = loop.transistor_deck("* includes", VDD, 25, 11, {"vctrl": 0.63}, -0.07e-9,
                                                [63.7e-9, 83.7e-9], 1)
        self.assertAlmostEqual(release_ns, 63.77 - 5.0, places=6)
        source = next(line for line in deck.splitlines() if line.startswith("vrefsrc"))
        points = source[source.index("(") + 1:-1].split()
        rises = [float(points[index].rstrip("n")) for index in range(2, len(points), 8)]
        self.assertEqual(len(rises), loop.TRANSISTOR_CYCLES + 1)
        self.assertAlmostEqual(rises[0], 63.77, places=3)
        self.assertAlmostEqual(rises[loop.STEP_EDGE - 1] - rises[0], 20.0 * (loop.STEP_EDGE - 1), places=3)
        self.assertAlmostEqual(rises[loop.STEP_EDGE] - rises[loop.STEP_EDGE - 1], 20.0 - loop.STEP_NS, places=3)
        self.assertIn("vpreset_tap0 preset_tap0 0 1.2", deck)


class Divider(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, first_ns, stop_ns=None):
        """1 GHz clock rising at k + 0.5 ns, feedback rising every 20 ns from first_ns, and the buffer
        probe 60 ps after each 20 ns."""
        stop_ns = loop.DIVIDER_STOP_NS if stop_ns is None else stop_ns
        lines = []
        for index in range(int(stop_ns * 100) + 1):
            time = index * 10e-12
            values = (square(time, 1e9, 0.5e-9), square(time, 50e6, first_ns * 1e-9 % 20e-9),
                      square(time, 50e6, 0.06e-9))
            lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
        with open(os.path.join(self.folder, "divider.dat"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_edge_just_before_the_cut(self):
        self.write(loop.DIVIDER_FROM_NS - 0.05)
        delay, buffer, counted = loop.fit_divider(self.folder, VDD)
        self.assertAlmostEqual(delay * 1e9, 0.45, delta=0.01)
        self.assertAlmostEqual(buffer * 1e9, 0.06, delta=0.01)
        self.assertEqual(counted, [20, 20])

    def test_edge_just_after_the_cut(self):
        self.write(loop.DIVIDER_FROM_NS + 0.05)
        delay, buffer, counted = loop.fit_divider(self.folder, VDD)
        self.assertAlmostEqual(delay * 1e9, 0.55, delta=0.01)
        self.assertEqual(counted, [20, 20, 20])

    def test_run_too_short_for_three_edges_fails(self):
        self.write(loop.DIVIDER_FROM_NS - 0.05, stop_ns=46.0)
        with self.assertRaises(loop.measure.MeasureError):
            loop.fit_divider(self.folder, VDD)

    def test_no_probe_edge_fails(self):
        self.write(loop.DIVIDER_FROM_NS + 0.05)
        with open(os.path.join(self.folder, "divider.dat")) as handle:
            rows = [line.split() for line in handle]
        with open(os.path.join(self.folder, "divider.dat"), "w") as handle:
            handle.write("\n".join(" ".join(row[:5] + ["0"]) for row in rows) + "\n")
        with self.assertRaises(loop.measure.MeasureError):
            loop.fit_divider(self.folder, VDD)


if __name__ == "__main__":
    unittest.main()


class PulsePump(unittest.TestCase):
    def log(self, amps, up=130e-6, down=-132e-6, offset=3e-15):
        lines = [f"pump_up = {up}", f"pump_dn = {down}", "vp_cap = 1e-13"]
        for width in pump_charge.pair_widths(loop.PUMP_PAIRS_NS):
            name = pump_charge.pair_name(width)
            charge = offset + amps * width * 1e-9
            lines += [f"{name}_sum_begin = 0", f"{name}_sum_end = {charge / 1e-12:.9e}",
                      f"{name}_begin = 0.63", f"{name}_end = 0.63"]
        return "\n".join(lines) + "\n"

    def test_known_current_from_the_pairs(self):
        current, capacitance = loop.pump_read(self.log(86e-6))
        self.assertAlmostEqual(current, 86e-6, delta=1e-11)
        self.assertAlmostEqual(capacitance, 1e-13)

    def test_wrong_sign_or_missing_figure_fails(self):
        with self.assertRaises(loop.measure.MeasureError):
            loop.pump_read(self.log(86e-6, up=-130e-6))
        with self.assertRaises(loop.measure.MeasureError):
            loop.pump_read(self.log(86e-6).replace("vp_cap", "vp_cop"))
        with self.assertRaises(loop.measure.MeasureError):
            loop.pump_read(self.log(86e-6).replace("q_up500ps_end", "q_up500ps_nd"))
