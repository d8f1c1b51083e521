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


def write_table(path, rings, step=5e-12):
    """Six ring nodes 60 deg apart, the ring frequency stepping at each segment start."""
    edges = [moment * 1e-9 for moment in oscillator.starts(len(rings), core.SEGMENT_NS)[1:]]
    stop = oscillator.stop_ns(len(rings), core.SEGMENT_NS) * 1e-9
    rows, phase, moment = [], 0.0, 0.0
    while moment <= stop:
        rate = rings[sum(moment >= edge for edge in edges)]
        values = [VDD / 2 + 0.4 * math.sin(phase - math.pi * node / 3) for node in range(6)]
        rows.append(" ".join(f"{moment:.6e} {value:.6e}" for value in values))
        phase += 2 * math.pi * rate * step
        moment += step
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


class Ends(unittest.TestCase):
    def test_band_63_then_band_0_in_either_order(self):
        for rings, expected in (([0.30e9, 0.25e9, 0.35e9], (0.75e9, 1.05e9)),
                                ([0.30e9, 0.35e9, 0.25e9], (1.05e9, 0.75e9))):
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "core.dat")
                write_table(path, rings)
                found = core.ends(path, VDD)
            for value, wanted in zip(found, expected):
                self.assertAlmostEqual(value / wanted, 1.0, delta=3e-3)

    def test_a_ring_too_slow_to_read_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "core.dat")
            write_table(path, [0.30e9, 0.02e9, 0.35e9])
            with self.assertRaises(measure.MeasureError):
                core.ends(path, VDD)

    def test_missing_or_garbled_table_fails(self):
        with self.assertRaises((measure.MeasureError, OSError)):
            core.ends(os.path.join(CASES, "no_such_core.dat"), VDD)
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
        self.assertIn("vctrl vctrl 0 pwl(0 0.3600 40.000n 0.3600 41.000n 0.8400)", text)
        self.assertIn(".ic v(xcore.ring000)=1.0500", text)
        self.assertIn("xamp0 comb0 vdd 0 swing_amplifier_input", text)
        self.assertIn("wrdata core.dat v(xcore.ring000) v(xcore.ring060)", text)


if __name__ == "__main__":
    unittest.main()
