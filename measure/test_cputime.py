# ------------------------------------------------------------------------------
# test_cputime.py          bench times from signoff's run folders
# ------------------------------------------------------------------------------

import tempfile
import unittest
from pathlib import Path

from cputime import bench_times
from table import MeasureError


def log(folder, name, *seconds, points=100, iterations=300):
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f"Total analysis time (seconds) = 1\n\nTotal elapsed time (seconds) = {value} \n"
                   f"Transient timepoints = {points}\nTransient iterations = {iterations}\n" for value in seconds)
    (folder / name).write_text("No. of Data Rows : 10\n" + text)


class CputimeTest(unittest.TestCase):

    def test_sums_runs_of_each_bench(self):
        root = Path(tempfile.mkdtemp())
        log(root / "strip/spec/chain/tt", "run.log", 300.5)
        log(root / "strip/spec/chain/ss_cold", "run.log", 450.25)
        log(root / "strip/spec/noise/tt", "command.log", 2)
        log(root / "strip/spec/noise/tt", "noise.log", 3, 4)
        times = bench_times(root)
        self.assertEqual(sorted(times[("strip", "chain")]), [(300.5, 100, 300), (450.25, 100, 300)])
        self.assertEqual(times[("strip", "noise")], [(9.0, 300, 900)])

    def test_command_bench_with_model_logs(self):
        root = Path(tempfile.mkdtemp())
        log(root / "strip/spec/model/tt", "parameters.log", 16, points=0, iterations=0)
        log(root / "strip/spec/model/tt", "strip.log", 340, points=14000, iterations=56000)
        (root / "strip/spec/model/tt/model_wanted.log").write_text("strip_model_tb: 40 clk_seq edges, done\n")
        times = bench_times(root)
        self.assertEqual(times[("strip", "model")], [(356.0, 14000, 56000)])

    def test_counts_follow_their_run(self):
        root = Path(tempfile.mkdtemp())
        log(root / "strip/spec/chain/tt", "run.log", 10, points=59251, iterations=180000)
        log(root / "strip/spec/loops/tt", "run.log", 2, points=0, iterations=0)
        times = bench_times(root)
        self.assertEqual(times[("strip", "chain")], [(10.0, 59251, 180000)])
        self.assertEqual(times[("strip", "loops")], [(2.0, 0, 0)])

    def test_command_time_counts_without_points(self):
        root = Path(tempfile.mkdtemp())
        log(root / "strip/spec/chain/tt", "run.log", 300.5)
        (root / "strip/spec/flow/tt").mkdir(parents=True)
        (root / "strip/spec/flow/tt/run.log").write_text("violations = 0\nFlow CPU time (seconds) = 107.8, "
                                                        "wall time 105.3\n")
        times = bench_times(root)
        self.assertEqual(times[("strip", "flow")], [(107.8, 0, 0)])
        self.assertEqual(times[("strip", "chain")], [(300.5, 100, 300)])

    def test_log_without_counts_fails(self):
        root = Path(tempfile.mkdtemp())
        (root / "strip/spec/chain/tt").mkdir(parents=True)
        (root / "strip/spec/chain/tt/run.log").write_text("Total elapsed time (seconds) = 12.5 \n")
        with self.assertRaisesRegex(MeasureError, "point counts"):
            bench_times(root)

    def test_run_without_time_fails(self):
        root = Path(tempfile.mkdtemp())
        (root / "strip/spec/chain/tt").mkdir(parents=True)
        (root / "strip/spec/chain/tt/run.log").write_text("Error: no such vector\n")
        with self.assertRaisesRegex(MeasureError, "elapsed time"):
            bench_times(root)

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(MeasureError, "no signoff output"):
            bench_times("/nonexistent/build/signoff")


if __name__ == "__main__":
    unittest.main()
