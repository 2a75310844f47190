"""Known-answer tests of the bench minutes read from a signoff build folder's file times."""

import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import bench_minutes  # noqa: E402

START = 1_800_000_000.0


def write_run(root, relative, start, seconds, name="run"):
    folder = os.path.join(root, relative)
    os.makedirs(folder, exist_ok=True)
    command = os.path.join(folder, f"{name}.log.cmd")
    log = os.path.join(folder, f"{name}.log")
    for path in (command, log):
        with open(path, "w") as handle:
            handle.write("x\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


class BenchMinutes(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        self.folder = os.path.join(self.root, "rx")

    def tearDown(self):
        shutil.rmtree(self.root)

    def test_sums_runs_of_each_bench(self):
        write_run(self.folder, "spec/link/tt", START, 420)
        write_run(self.folder, "spec/link/slow", START + 5, 480)
        write_run(self.folder, "spec/ac/tt", START, 30)
        write_run(self.folder, "spec/stab/tt", START, 24, name="post")
        write_run(self.folder, "faults/gm2_tail_ratio/offset/tt", START, 60)
        write_run(self.folder, "drc", START, 6, name="front")
        totals = bench_minutes.minutes_by_group([self.folder])
        self.assertEqual(totals[("rx", "link")][0], 2)
        self.assertAlmostEqual(totals[("rx", "link")][1], 15.0)
        self.assertAlmostEqual(totals[("rx", "ac")][1], 0.5)
        self.assertAlmostEqual(totals[("rx", "stab")][1], 0.4)
        self.assertAlmostEqual(totals[("rx", "fault gm2_tail_ratio")][1], 1.0)
        self.assertAlmostEqual(totals[("rx", "drc")][1], 0.1)

    def test_two_folders_kept_apart(self):
        write_run(self.folder, "spec/link/tt", START, 600)
        other = os.path.join(self.root, "post_amp")
        write_run(other, "spec/link/tt", START, 300)
        totals = bench_minutes.minutes_by_group([other, self.folder])
        self.assertAlmostEqual(totals[("rx", "link")][1], 10.0)
        self.assertAlmostEqual(totals[("post_amp", "link")][1], 5.0)

    def test_log_older_than_command_fails(self):
        write_run(self.folder, "spec/link/tt", START, -10)
        with self.assertRaisesRegex(bench_minutes.MinutesError, "older"):
            bench_minutes.minutes_by_group([self.folder])

    def test_run_without_log_fails(self):
        write_run(self.folder, "spec/link/tt", START, 10)
        os.remove(os.path.join(self.folder, "spec/link/tt/run.log"))
        with self.assertRaisesRegex(bench_minutes.MinutesError, "no log"):
            bench_minutes.minutes_by_group([self.folder])

    def test_empty_or_missing_folder_fails(self):
        os.makedirs(self.folder)
        with self.assertRaises(bench_minutes.MinutesError):
            bench_minutes.minutes_by_group([self.folder])
        with self.assertRaises(bench_minutes.MinutesError):
            bench_minutes.minutes_by_group([os.path.join(self.root, "none")])

    def test_main_prints_total(self):
        write_run(self.folder, "spec/link/tt", START, 120)
        write_run(self.folder, "spec/ac/tt", START, 60)
        from io import StringIO
        from contextlib import redirect_stdout
        out = StringIO()
        with redirect_stdout(out):
            self.assertEqual(bench_minutes.main([self.folder]), 0)
        self.assertIn("| all | | 2 | 3.0 |", out.getvalue())
        self.assertEqual(bench_minutes.main([os.path.join(self.root, "none")]), 1)


if __name__ == "__main__":
    unittest.main()
