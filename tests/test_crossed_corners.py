"""Tests of the crossed-corner report: figures and verdicts read back, and bad logs refused."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import crossed_corners  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def report_of(text):
    """The report of one log with the given text."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.log")
        with open(path, "w") as handle:
            handle.write(text)
        return crossed_corners.report([path], "abc1234")


class KnownAnswers(unittest.TestCase):
    def test_figures_by_place(self):
        figures, rows, status, schematics = crossed_corners.parse_log(case("crossed_ac.log"))
        self.assertEqual(schematics, {"bias", "offset_loop", "post_amp", "injector"})
        self.assertEqual(figures[("ac", "ff_low_supply_hot")]["bw_mhz"], "488.61")
        self.assertIn(("ac", "ff_low_supply_hot temp=125 vdd=1.14"), figures)
        self.assertEqual(status, 1)
        self.assertEqual([row[0] for row in rows], ["zt", "bw_stretch", "bw"])

    def test_missed_row_and_failed_run_reported(self):
        text = crossed_corners.report([os.path.join(CASES, "crossed_ac.log"), os.path.join(CASES, "crossed_core.log")],
                                      "abc1234")
        misses = text.split("## Rows")[1].split("## ")[0]
        self.assertIn("- bw, missed on the schematic: 388.6 MHz", misses)
        self.assertNotIn("bw_stretch", misses)
        self.assertIn("crossed_ac.log (exit 1)", misses)
        self.assertNotIn("crossed_core.log", misses)
        self.assertIn("| pair_headroom_mv | 86.9 | 56.1 |", text)

    def test_columns_in_order_whatever_the_log_order(self):
        text = case("crossed_core.log").splitlines()
        report = report_of("\n".join([text[1], text[0]] + text[2:]))
        self.assertIn("| figure | slow temp=-40 | slow temp=125 |", report)
        self.assertIn("| hysteresis_mv | 7.4e-07 | 5.8e-07 |", report)

    def test_views_named_from_the_logs(self):
        text = crossed_corners.report([os.path.join(CASES, "crossed_core.log")], "abc1234")
        self.assertIn("with bias, injector, offset_loop, post_amp from their schematics", text)
        report = report_of(case("crossed_core.log").replace("Schematic of bias, offset_loop, post_amp, injector",
                                                            "Configured netlists"))
        self.assertIn("with every block extracted from its layout.", report)
        self.assertNotIn("schematics", report.split("## Rows")[0])


class BadInput(unittest.TestCase):
    def test_log_without_its_netlists_fails(self):
        text = "\n".join(line for line in case("crossed_core.log").splitlines() if not line.startswith("Not a sign-off"))
        with self.assertRaises(crossed_corners.CrossedError):
            crossed_corners.parse_log(text + "\n")

    def test_garbled_figure_fails(self):
        text = case("crossed_core.log").replace("pair_headroom_mv=86.9", "pair_headroom_mv 86.9")
        with self.assertRaises(crossed_corners.CrossedError):
            crossed_corners.parse_log(text)

    def test_unfinished_run_fails(self):
        text = case("crossed_core.log").replace("exit = 0\n", "")
        with self.assertRaises(crossed_corners.CrossedError):
            crossed_corners.parse_log(text)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(crossed_corners.main([os.path.join(folder, "none.log"), "--commit", "x"]), 2)


if __name__ == "__main__":
    unittest.main()
