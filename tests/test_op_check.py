"""The operating-point check passes a sweep that converged and fails a fallback or an unfinished log."""

import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import op_check  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "op_check.py")


def run(log, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, SCRIPT, log], capture_output=True, text=True, env=environment)


class OpCheck(unittest.TestCase):
    def test_converged_sweep_passes(self):
        with open(os.path.join(CASES, "op_sweep.log")) as handle:
            self.assertEqual(op_check.check(handle.read()), 1)

    def test_transient_fallback_fails(self):
        with open(os.path.join(CASES, "op_fallback.log")) as handle:
            with self.assertRaisesRegex(ValueError, "transient fallback"):
                op_check.check(handle.read())

    def test_unfinished_log_fails(self):
        with open(os.path.join(CASES, "op_unfinished.log")) as handle:
            with self.assertRaisesRegex(ValueError, "no analysis"):
                op_check.check(handle.read())

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            op_check.check("")

    def test_exit_codes(self):
        self.assertEqual(run("op_sweep.log", CASES).returncode, 0)
        self.assertEqual(run("op_fallback.log", CASES).returncode, 1)
        self.assertEqual(run("op_unfinished.log", CASES).returncode, 1)

    def test_missing_log_fails(self):
        result = run("no_such.log", CASES)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no_such.log", result.stderr)

    def test_absolute_path_ignores_folder(self):
        path = os.path.abspath(os.path.join(CASES, "op_sweep.log"))
        self.assertEqual(run(path, "/nonexistent").returncode, 0)


if __name__ == "__main__":
    unittest.main()
