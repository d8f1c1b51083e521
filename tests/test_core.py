import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import core  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


def write_run(path, rings, step=5e-12):
    """The core deck's table: six ring nodes 60 deg apart whose frequency changes at each segment."""
    begin = oscillator.starts(len(rings), core.SEGMENT_NS)
    stop = oscillator.stop_ns(len(rings), core.SEGMENT_NS) * 1e-9
    phase, index, moment = 0.0, 0, 0.0
    with open(path, "w") as handle:
        while moment <= stop:
            while index + 1 < len(begin) and moment >= begin[index + 1] * 1e-9:
                index += 1
            values = [VDD / 2 + 0.4 * math.sin(phase - math.radians(60 * node)) for node in range(6)]
            handle.write(" ".join(f"{moment:.6e} {value:.6e}" for value in values) + "\n")
            phase += 2 * math.pi * rings[index] * step
            moment += step


class Ends(unittest.TestCase):
    def read(self, rings):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "core.dat")
            write_run(path, rings)
            return core.ends(path, VDD)

    def test_three_times_the_ring_after_the_lead(self):
        lowest, highest = self.read([0.30e9, 0.25e9, 0.35e9])
        self.assertAlmostEqual(lowest / 0.75e9, 1.0, delta=3e-3)
        self.assertAlmostEqual(highest / 1.05e9, 1.0, delta=3e-3)

    def test_swapped_bands_come_out_swapped(self):
        lowest, highest = self.read([0.30e9, 0.35e9, 0.25e9])
        self.assertAlmostEqual(lowest / 1.05e9, 1.0, delta=3e-3)
        self.assertAlmostEqual(highest / 0.75e9, 1.0, delta=3e-3)

    def test_missing_table_fails(self):
        with self.assertRaises((measure.MeasureError, OSError)):
            core.ends(os.path.join(CASES, "no_such_core.dat"), VDD)

    def test_garbled_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            core.ends(os.path.join(CASES, "table_garbled.dat"), VDD)


class NodeCapacitance(unittest.TestCase):
    def test_units_and_coupling_add_to_both_nodes(self):
        found = core.node_capacitance(os.path.join(CASES, "core_extracted.spice"), ("ring000", "ring180", "comb0"))
        self.assertAlmostEqual(found["ring000"] * 1e15, 14.5)
        self.assertAlmostEqual(found["ring180"] * 1e15, 16.5)
        self.assertAlmostEqual(found["comb0"] * 1e15, 3.0)

    def test_a_node_that_is_not_there_fails(self):
        with self.assertRaises(measure.MeasureError):
            core.node_capacitance(os.path.join(CASES, "core_extracted.spice"), ("ring000", "ring030"))

    def test_a_value_without_a_known_unit_fails(self):
        with self.assertRaises(measure.MeasureError):
            core.node_capacitance(os.path.join(CASES, "core_garbled.spice"), ("ring000",))

    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            core.node_capacitance(os.path.join(CASES, "no_such_core.spice"), ("ring000",))


class Deck(unittest.TestCase):
    def test_bands_and_window_ends(self):
        text = core.deck("header.spice", [".include core.spice"], VDD, "core")
        self.assertIn("vctrl vctrl 0 pwl(0 0.3600 34.000n 0.3600 35.000n 0.8400)", text)
        self.assertIn(".ic v(xcore.ring000)=1.0500", text)
        self.assertIn("xamp0 comb0 vdd 0 swing_amplifier_input", text)
        self.assertIn("wrdata core.dat v(xcore.ring000) v(xcore.ring060)", text)


if __name__ == "__main__":
    unittest.main()
