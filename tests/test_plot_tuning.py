import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plot_tuning  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def fake_run(folder, commits=("16c5ea3",) * 3, corners=plot_tuning.CORNERS):
    for corner, named, commit in zip(plot_tuning.CORNERS, corners, commits):
        path = plot_tuning.table_path(folder, corner)
        os.makedirs(os.path.dirname(path))
        with open(os.path.join(CASES, "tune_bands_good.txt")) as handle:
            text = handle.read()
        text = text.replace("# commit 16c5ea3", f"# commit {commit}").replace("typ_1p20V_25C", named)
        with open(path, "w") as handle:
            handle.write(text)


class Run(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_three_corners_are_read(self):
        fake_run(self.folder)
        tables = plot_tuning.read_run(self.folder)
        self.assertEqual(list(tables), list(plot_tuning.CORNERS))
        self.assertEqual(tables["fast_1p26V_m40C"]["commit"], "16c5ea3")
        self.assertEqual(len(tables["slow_1p14V_125C"]["high"]), 64)

    def test_missing_corner_fails(self):
        fake_run(self.folder)
        os.remove(plot_tuning.table_path(self.folder, "slow_1p14V_125C"))
        with self.assertRaises(plot_tuning.measure.MeasureError):
            plot_tuning.read_run(self.folder)

    def test_mixed_commits_fail(self):
        fake_run(self.folder, commits=("16c5ea3", "16c5ea3", "bf0496d"))
        with self.assertRaises(plot_tuning.measure.MeasureError):
            plot_tuning.read_run(self.folder)

    def test_unknown_commit_fails(self):
        fake_run(self.folder, commits=("unknown",) * 3)
        with self.assertRaises(plot_tuning.measure.MeasureError):
            plot_tuning.read_run(self.folder)

    def test_table_of_another_corner_fails(self):
        fake_run(self.folder, corners=("typ_1p20V_25C", "typ_1p20V_25C", "fast_1p26V_m40C"))
        with self.assertRaises(plot_tuning.measure.MeasureError):
            plot_tuning.read_run(self.folder)

    def test_plot_is_small(self):
        fake_run(self.folder)
        path = os.path.join(self.folder, "tuning_curves.png")
        tables = plot_tuning.read_run(self.folder)
        plot_tuning.plot([(tables, "extracted core"), (tables, "schematic")], path)
        self.assertLess(os.path.getsize(path), 150_000)


if __name__ == "__main__":
    unittest.main()
