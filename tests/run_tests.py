#!/usr/bin/env python3
"""Runs the project's tests: the measurement scripts' unit tests and the self-test logic's Icarus bench."""

import os
import re
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def python_tests():
    suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py")
    result = unittest.TextTestRunner(verbosity=1).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    if result.skipped:
        for test, reason in result.skipped:
            print(f"skipped (counted as failed): {test}: {reason}")
        failed += len(result.skipped)
    return result.testsRun - failed, failed


def icarus_bench():
    image = os.path.join(ROOT, "build", "self_test_tb.vvp")
    if not os.path.exists(image):
        print(f"missing {image}: run make first")
        return 0, 1
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    matches = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    if result.returncode != 0 or len(matches) != 1:
        print("self_test bench gave no single result line")
        return 0, 1
    return int(matches[0][0]), int(matches[0][1])


def main():
    passed, failed = 0, 0
    for step in (python_tests, icarus_bench):
        good, bad = step()
        passed += good
        failed += bad
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
