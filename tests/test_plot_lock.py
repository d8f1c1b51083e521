import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_lock  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
measure = plot_lock.measure
lock_transient = plot_lock.lock_transient


def fake_run(folder, case="lock_transient_good.txt", corner="typ_1p20V_25C"):
    path = plot_lock.table_path(folder, corner)
    os.makedirs(os.path.dirname(path))
    shutil.copy(os.path.join(CASES, case), path)


class Table(unittest.TestCase):
    def test_known_file(self):
        table = lock_transient.read(os.path.join(CASES, "lock_transient_good.txt"))
        self.assertEqual((table["commit"], table["corner"]), ("6f7d70e", "typ_1p20V_25C"))
        self.assertEqual(table["time_ns"], [0.0, 20.0, 40.0, 60.0, 80.0])
        self.assertEqual(table["error_ns"][1], 1.2)
        self.assertEqual(table["vctrl_v"][3], 0.632)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            lock_transient.read(os.path.join(CASES, "lock_transient_missing.txt"))

    def test_garbled_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            lock_transient.read(os.path.join(CASES, "lock_transient_garbled.txt"))

    def test_no_commit_fails(self):
        with self.assertRaises(measure.MeasureError):
            lock_transient.read(os.path.join(CASES, "tune_bands_no_commit.txt"))

    def test_written_table_reads_back(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, lock_transient.NAME)
            lock_transient.write(path, "abc1234", "fast_1p26V_m40C", [1e-6, 1.02e-6], [2e-9, -0.25e-9], [0.6, 0.61])
            table = lock_transient.read(path)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(table["time_ns"], [0.0, 20.0])
        self.assertEqual(table["error_ns"], [2.0, -0.25])
        self.assertEqual(table["corner"], "fast_1p26V_m40C")

    def test_sample_between_points(self):
        found = lock_transient.sample([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], [0.5, 1.5, 2.0])
        self.assertEqual(found, [0.5, 2.0, 3.0])
        with self.assertRaises(measure.MeasureError):
            lock_transient.sample([0.0, 1.0], [0.0, 1.0], [1.5])


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_run_is_read(self):
        fake_run(self.folder)
        self.assertEqual(plot_lock.read_run(self.folder, "typ_1p20V_25C")["error_ns"][0], 2.0)

    def test_missing_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            plot_lock.read_run(self.folder, "typ_1p20V_25C")

    def test_other_corner_fails(self):
        fake_run(self.folder, corner="fast_1p26V_m40C")
        with self.assertRaises(measure.MeasureError):
            plot_lock.read_run(self.folder, "fast_1p26V_m40C")

    def test_plot_is_small(self):
        fake_run(self.folder)
        path = os.path.join(self.folder, "lock.png")
        plot_lock.plot(plot_lock.read_run(self.folder, "typ_1p20V_25C"), path)
        self.assertLess(os.path.getsize(path), 100_000)


if __name__ == "__main__":
    unittest.main()
