"""Tests of the flow script's report parsers: known answers, worst picks in both orders, and bad reports refused."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run_flow  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swap_lines(text, first, second):
    lines = text.splitlines()
    one = next(index for index, line in enumerate(lines) if line.startswith(first))
    two = next(index for index, line in enumerate(lines) if line.startswith(second))
    lines[one], lines[two] = lines[two], lines[one]
    return "\n".join(lines) + "\n"


class KnownAnswers(unittest.TestCase):
    def test_corner_figures(self):
        figures = run_flow.corner_figures(case("flow_timing.log"), "slow")
        expected = {
            "setup_slow_ns": 0.1375,
            "hold_slow_ns": 0.2961,
            "inj_delay_max_slow_ns": 0.5625,
            "inj_delay_min_slow_ns": 0.4887,
            "dout_path_max_slow_ns": 0.0996,
            "dout_path_min_slow_ns": 0.0893,
            "clock_latency_max_slow_ns": 0.4304,
            "clock_latency_min_slow_ns": 0.3894,
            "derate_pct": 5.0,
            "area_um2": 6020.17,
        }
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, places=4, msg=name)
        self.assertEqual(figures["cells"], 413)

    def test_route_and_antenna_counts(self):
        self.assertEqual(run_flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")), 2)
        self.assertEqual(run_flow.antenna_violations(case("flow_route.log")), 0)

    def test_klayout_rules_apart_from_global_density(self):
        self.assertEqual(run_flow.klayout_violations(case("flow_drc.lyrdb")), (2, 2))

    def test_derate_is_the_smaller_side(self):
        self.assertEqual(run_flow.derate_pct("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000"), 10.0)
        self.assertEqual(run_flow.derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500"), 3.0)
        self.assertEqual(run_flow.derate_pct("set_timing_derate -late 1.0500\nset_timing_derate -early 0.9700"), 3.0)
        self.assertEqual(run_flow.derate_pct(
            "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -late 1.0200 -net_delay\n"
            "set_timing_derate -late 1.0500"), 2.0)

    def test_swapped_derate_is_negative(self):
        self.assertEqual(run_flow.derate_pct("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500"), -5.0)

    def test_output_launched_at_a_later_edge(self):
        text = case("flow_timing.log").split("== inj_max ==\n")[1].split("== inj_min ==")[0]
        later = text.replace("0.0000    0.0000   clock clk (rise edge)", "2.0000    2.0000   clock clk (rise edge)", 1)
        later = later.replace("             0.5625   data arrival time", "             2.5625   data arrival time")
        self.assertAlmostEqual(run_flow.clock_to_output(later), 0.5625, places=4)


class WorstInBothOrders(unittest.TestCase):
    def test_setup_worst_whatever_the_order(self):
        text = case("flow_timing.log").split("== setup ==\n")[1].split("== hold ==")[0]
        for order in (text, swap_lines(text, "checker_q[5]", "inj_o (output)")):
            self.assertEqual(min(run_flow.endpoint_slacks(order, "setup")), 0.1375)

    def test_hold_worst_whatever_the_order(self):
        text = case("flow_timing.log").split("== hold ==\n")[1].split("== worst ==")[0]
        for order in (text, swap_lines(text, "start_q[1]", "inj_o (output)")):
            self.assertEqual(min(run_flow.endpoint_slacks(order, "hold")), 0.2961)

    def test_worse_row_in_either_place(self):
        text = case("flow_timing.log")
        worse = text.replace("0.7000    0.5625    0.1375 (MET)", "0.7000    0.8947   -0.1947 (VIOLATED)")
        worse = worse.replace("worst slack max 0.1375", "worst slack max -0.1947")
        for order in (worse, swap_lines(worse, "checker_q[5]", "inj_o (output)")):
            self.assertEqual(run_flow.corner_figures(order, "fast")["setup_fast_ns"], -0.1947)


class BadReports(unittest.TestCase):
    def assertRefused(self, function, *args):
        with self.assertRaises(run_flow.FlowError):
            function(*args)

    def test_unfinished_timing_report(self):
        self.assertRefused(run_flow.corner_figures, case("flow_timing.log").replace("== end ==\n", ""), "slow")

    def test_missing_section(self):
        text = case("flow_timing.log")
        start = text.index("== inj_min ==")
        self.assertRefused(run_flow.corner_figures, text[:start] + text[text.index("== dout_max =="):], "slow")

    def test_garbled_endpoint_line(self):
        text = case("flow_timing.log").replace("1.9113    0.3154 (MET)", "1.9113    nan (MET)")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_slack_that_does_not_add_up(self):
        text = case("flow_timing.log").replace("1.9113    0.3154 (MET)", "1.9113    0.4154 (MET)")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_hold_slack_read_as_setup(self):
        text = case("flow_timing.log").split("== hold ==\n")[1].split("== worst ==")[0]
        self.assertRefused(run_flow.endpoint_slacks, text, "setup")

    def test_worst_slack_disagrees(self):
        text = case("flow_timing.log").replace("worst slack min 0.2961", "worst slack min 0.1961")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_check_setup_warning(self):
        text = case("flow_timing.log").replace("== check ==\n", "== check ==\nWarning: There is 1 unconstrained endpoint.\n")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_unannotated_driver_with_a_net(self):
        text = case("flow_timing.log").replace("== floating ==\nclkload0/Y\n", "== floating ==\n")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_partially_annotated_driver(self):
        text = case("flow_timing.log").replace("Found 0 partially unannotated", "Found 1 partially unannotated")
        self.assertRefused(run_flow.corner_figures, text, "slow")
        text = case("flow_timing.log").replace("Found 0 partially unannotated drivers.\n", "")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_ideal_clock(self):
        text = case("flow_timing.log").replace("clock network delay (propagated)", "clock network delay (ideal)")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_output_launched_by_a_falling_edge(self):
        text = case("flow_timing.log").split("== inj_max ==\n")[1].split("== inj_min ==")[0]
        self.assertRefused(run_flow.clock_to_output, text.replace("clock clk (rise edge)", "clock clk (fall edge)", 1))

    def test_no_path(self):
        self.assertRefused(run_flow.clock_to_output, "No paths found.\n")

    def test_cell_rows_that_do_not_add_up(self):
        text = case("flow_timing.log").replace("Sequential cell                          53", "Sequential cell                          35")
        self.assertRefused(run_flow.corner_figures, text, "slow")

    def test_derate_missing_or_garbled(self):
        self.assertRefused(run_flow.derate_pct, "set_timing_derate -early 0.9500")
        self.assertRefused(run_flow.derate_pct, "set_timing_derate -early 0.95x\nset_timing_derate -late 1.05")

    def test_route_report_disagrees_with_log(self):
        self.assertRefused(run_flow.route_violations, case("flow_route.log"), "")

    def test_route_log_without_count(self):
        self.assertRefused(run_flow.route_violations, "[INFO DRT-0198] Complete detail routing.\n", "")
        self.assertRefused(run_flow.antenna_violations, "[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled_drc_database(self):
        text = case("flow_drc.lyrdb")
        self.assertRefused(run_flow.klayout_violations, text[: len(text) // 2])
        self.assertRefused(run_flow.klayout_violations, text.replace("<category>'M1.b'</category>", "<category>'M9.z'</category>"))

    def test_missing_report(self):
        self.assertRefused(run_flow.read, os.path.join(CASES, "flow_missing.log"))


class FailedSteps(unittest.TestCase):
    def test_failed_flow_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"FLOW_HOME": os.path.join(folder, "noflow"), "PDK_ROOT": folder}
            output = io.StringIO()
            with mock.patch.dict(os.environ, environment), redirect_stdout(output):
                with self.assertRaises(run_flow.FlowError):
                    run_flow.main([os.path.join(folder, "out")])
            self.assertEqual(output.getvalue(), "")

    def test_build_folder_in_the_repository_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.output_folder(os.path.join(run_flow.ROOT, "flow"))
        self.assertTrue(run_flow.output_folder(os.path.join(run_flow.ROOT, "build", "x")).endswith("build/x"))

    def test_no_build_folder(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(run_flow.FlowError):
                run_flow.output_folder(None)


if __name__ == "__main__":
    unittest.main()
