import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "merge_fingers.py")


def devices(lines):
    """Merged transistors by their nets, with their parameters as numbers."""
    found = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = {k: merge_fingers.value(v) for k, v in (f.split("=") for f in fields[6:])}
            found.append((tuple(fields[1:6]), params))
    return found


def device_of(lines, nets, length):
    (params,) = [p for k, p in devices(lines) if k == nets and abs(p["l"] - length) < 1e-12]
    return params


class MergeFingers(unittest.TestCase):
    def merged(self):
        with open(os.path.join(CASES, "fingers.spice")) as handle:
            lines, count = merge_fingers.merge(handle.readlines())
        return lines, count

    def test_fingers_in_parallel_become_one_device(self):
        lines, count = self.merged()
        self.assertEqual(count, 4)
        device = device_of(lines, ("d", "g", "s", "vss", "sg13_lv_nmos"), 0.4e-6)
        self.assertAlmostEqual(device["w"], 6e-6)
        self.assertEqual(device["ng"], 3)
        # drain and source swap on the middle finger, so each net keeps its own areas
        self.assertAlmostEqual(device["ad"], 0.38e-12 + 0.38e-12 + 0.38e-12)
        self.assertAlmostEqual(device["as"], 0.68e-12 + 0.38e-12 + 0.68e-12)
        self.assertAlmostEqual(device["pd"], 3 * 2.38e-6)
        self.assertAlmostEqual(device["ps"], (4.68 + 2.38 + 4.68) * 1e-6)

    def test_other_length_stays_apart(self):
        lines, _ = self.merged()
        lengths = sorted(p["l"] for k, p in devices(lines) if k[1] == "g" and k[4].endswith("nmos"))
        self.assertEqual(lengths, [0.4e-6, 1e-6])

    def test_varactor_keeps_its_total_area(self):
        lines, _ = self.merged()
        device = device_of(lines, ("ctl", "gate", "ctl", "vss", "sg13_lv_nmos"), 0.5e-6)
        self.assertEqual(device["ng"], 2)
        self.assertAlmostEqual(device["ad"] + device["as"], 0.12e-12 + 3.69e-12)
        self.assertAlmostEqual(device["pd"] + device["ps"], 1.01e-6 + 36.6e-6)

    def test_other_lines_kept(self):
        lines, _ = self.merged()
        text = "".join(lines)
        for kept in ("X6 d gate cap_cmim", "X7 gate ctl vss rhigh", "C0 d vss 1.5f", ".ends fingers"):
            self.assertIn(kept, text)
        self.assertNotIn("X0 d g s", text)

    def test_rf_transistors_of_the_schematic_get_their_mode_back(self):
        lines, _ = self.merged()
        with open(os.path.join(CASES, "fingers_schematic.spice")) as handle:
            counts = merge_fingers.rf_devices(handle.readlines(), "fingers")
        self.assertEqual(counts, {("sg13_lv_nmos", "vss", ("ctl", "ctl"), 0.5e-6): 2})
        # the case's one varactor is short of the schematic's two, so the count refuses it
        with self.assertRaises(ValueError):
            merge_fingers.mark_rf(lines, counts)
        marked = merge_fingers.mark_rf(lines, {("sg13_lv_nmos", "vss", ("ctl", "ctl"), 0.5e-6): 1})
        flagged = [line for line in marked if line.rstrip().endswith("rfmode=1")]
        self.assertEqual(len(flagged), 1)
        self.assertTrue(flagged[0].split()[1:4] == ["ctl", "gate", "ctl"])

    def test_garbled_and_empty_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "out.spice")
            garbled = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "fingers_garbled.spice"), out],
                                     capture_output=True, text=True)
            self.assertNotEqual(garbled.returncode, 0)
            self.assertIn("without w", garbled.stderr)
            empty = os.path.join(folder, "empty.spice")
            with open(empty, "w") as handle:
                handle.write(".subckt empty a\nR1 a 0 1k\n.ends\n")
            self.assertNotEqual(subprocess.run([sys.executable, TOOL, empty, out], capture_output=True).returncode, 0)
            self.assertNotEqual(subprocess.run([sys.executable, TOOL, os.path.join(folder, "missing.spice"), out],
                                               capture_output=True).returncode, 0)
            with self.assertRaises(ValueError):
                merge_fingers.value("2x")


if __name__ == "__main__":
    unittest.main()
