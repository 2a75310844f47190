"""Tests of the tie reach check on small GDS cells written here, with known distances."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import tie_reach  # noqa: E402


def write_cell(path, shapes, top="cell"):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(path)


def substrate_tie(x1, y1, x2, y2):
    return [(1, 0, x1, y1, x2, y2), (14, 0, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def n_plus(x1, y1, x2, y2):
    return [(1, 0, x1, y1, x2, y2)]


class Reach(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "cell.gds")

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, shapes):
        write_cell(self.path, shapes)
        return tie_reach.check(self.path, "cell")

    def test_stripe_past_the_limit(self):
        # tie from x 0 to 1, N+ stripe from 5 to 30 um on the same line: 29 um from the tie at its far end,
        # past 20 um from x 21 on
        beyond, farthest = self.run_check(substrate_tie(0, 0, 1, 1) + n_plus(5, 0, 30, 1))["LU.b"]
        self.assertEqual(len(beyond), 1)
        x1, y1, x2, y2 = beyond[0]
        self.assertAlmostEqual(x1, 21.0, delta=0.5)
        self.assertAlmostEqual(x2, 30.0, places=3)
        self.assertAlmostEqual(farthest, 29.0, delta=0.5)

    def test_stripe_within_the_limit(self):
        beyond, farthest = self.run_check(substrate_tie(0, 0, 1, 1) + n_plus(5, 0, 18, 1))["LU.b"]
        self.assertEqual(beyond, [])
        self.assertAlmostEqual(farthest, 17.0, delta=0.5)

    def test_one_tied_end_is_not_enough(self):
        # the stripe touches the tie's reach near its left end, which the kit's deck takes as tied
        beyond, farthest = self.run_check(substrate_tie(0, 0, 1, 1) + n_plus(1.5, 0, 45, 1))["LU.b"]
        self.assertEqual(len(beyond), 1)
        self.assertAlmostEqual(farthest, 44.0, delta=0.5)

    def test_worst_of_two_in_both_orders(self):
        near, far = n_plus(5, 0, 15, 1), n_plus(5, 10, 35, 11)
        for shapes in (near + far, far + near):
            beyond, farthest = self.run_check(substrate_tie(0, 0, 1, 11) + shapes)["LU.b"]
            self.assertEqual(len(beyond), 1)
            self.assertAlmostEqual(beyond[0][1], 10.0, places=3)
            self.assertAlmostEqual(farthest, 34.0, delta=0.5)

    def test_ties_of_the_other_well_do_not_count(self):
        # In the n-well: an n-well tie at x 0 to 1 and a P+ stripe from 5 to 30 um. Outside it, 19 um up: an
        # N+ stripe from 0 to 25 um and a substrate tie at 29 to 30 um. Each stripe's far end is 29 um from its
        # own well's tie and 19 um from the other well's.
        well = [(31, 0, -1, -1, 40, 3)]
        inside = n_plus(0, 0, 1, 1) + [(1, 0, 5, 0, 30, 1), (14, 0, 4.97, -0.03, 30.03, 1.03)]
        outside = n_plus(0, 20, 25, 21) + substrate_tie(29, 20, 30, 21)
        results = self.run_check(well + inside + outside)
        for rule, left in (("LU.a", 21.0), ("LU.b", 0.0)):
            beyond, farthest = results[rule]
            self.assertEqual(len(beyond), 1, rule)
            self.assertAlmostEqual(beyond[0][0], left, delta=0.5)
            self.assertAlmostEqual(farthest, 29.0, delta=0.5)

    def test_tie_in_another_well_does_not_count(self):
        # a P+ stripe from 0 to 25 um in one well, tied at its left end, and an n-well tie 2 um past its right
        # end in a well of its own
        shapes = [(31, 0, -2, -1, 26, 2), (31, 0, 27.5, -1, 31, 2)] + n_plus(-1.5, 0, -1, 1) + n_plus(28, 0, 29, 1)
        shapes += [(1, 0, 0, 0, 25, 1), (14, 0, -0.03, -0.03, 25.03, 1.03)]
        beyond, farthest = self.run_check(shapes)["LU.a"]
        self.assertEqual(len(beyond), 1)
        self.assertAlmostEqual(beyond[0][0], 19.0, delta=0.5)
        self.assertAlmostEqual(farthest, 26.0, delta=0.5)

    def test_no_tie_at_all(self):
        beyond, farthest = self.run_check(n_plus(0, 0, 30, 1))["LU.b"]
        self.assertEqual(len(beyond), 1)
        self.assertIsNone(farthest)

    def test_cell_without_the_diffusion(self):
        beyond, farthest = self.run_check(substrate_tie(0, 0, 1, 1))["LU.a"]
        self.assertEqual((beyond, farthest), ([], "none"))

    def main(self, *args):
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
            status = tie_reach.main(["tie_reach", *args])
        return status, out.getvalue()

    def test_exit_status_and_report(self):
        write_cell(self.path, substrate_tie(0, 0, 1, 1) + n_plus(5, 0, 30, 1))
        status, out = self.main(self.path, "cell")
        self.assertEqual(status, 1)
        self.assertIn("FAIL cell LU.b: every part within 29.0 um", out)
        self.assertIn("part at (21.000, 0.000) to (30.000, 1.000) um", out)
        write_cell(self.path, substrate_tie(0, 0, 1, 1) + n_plus(5, 0, 18, 1))
        status, out = self.main(self.path, "cell")
        self.assertEqual(status, 0)
        self.assertIn("pass cell LU.b: every part within 17.0 um", out)

    def test_missing_file_fails(self):
        missing = os.path.join(HERE, "cases", "no_such_file.gds")
        with self.assertRaises(tie_reach.ReachError):
            tie_reach.check(missing, "cell")
        self.assertEqual(self.main(missing, "cell")[0], 2)

    def test_garbled_file_fails(self):
        with self.assertRaises(tie_reach.ReachError):
            tie_reach.check(os.path.join(HERE, "cases", "tie_reach_garbled.txt"), "cell")

    def test_missing_cell_fails(self):
        write_cell(self.path, substrate_tie(0, 0, 1, 1))
        with self.assertRaises(tie_reach.ReachError):
            tie_reach.check(self.path, "other")

    def test_empty_cell_fails(self):
        write_cell(self.path, [(8, 0, 0, 0, 1, 1)])
        with self.assertRaises(tie_reach.ReachError):
            tie_reach.check(self.path, "cell")


if __name__ == "__main__":
    unittest.main()
