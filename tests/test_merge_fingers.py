"""Merging the extracted fingers: known sums, flipped fingers, untouched lines and bad input."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers.spice")


def devices(text):
    """Nets to parameters of every MOS line."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 6 and fields[5].startswith("sg13_lv_"):
            found[tuple(fields[1:5])] = dict(field.split("=") for field in fields[6:])
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.text = handle.read()
        self.merged = merge_fingers.merge(self.text)

    def test_fingers_become_one_device(self):
        found = devices(self.merged)
        self.assertEqual(len(found), 2)
        device = found[("a", "g", "tail", "vssa")]
        self.assertEqual(device["ng"], "3")
        self.assertAlmostEqual(float(device["w"]), 6e-6)
        self.assertAlmostEqual(float(device["l"]), 0.5e-6)

    def test_a_flipped_finger_swaps_its_junctions(self):
        device = devices(self.merged)[("a", "g", "tail", "vssa")]
        # side a: 1 + 5 + 1 pF and 4 + 10 + 4 um, side tail: 2 + 3 + 2 pF and 6 + 8 + 6 um
        self.assertAlmostEqual(float(device["ad"]), 7e-12)
        self.assertAlmostEqual(float(device["as"]), 7e-12)
        self.assertAlmostEqual(float(device["pd"]), 18e-6)
        self.assertAlmostEqual(float(device["ps"]), 20e-6)

    def test_unequal_junctions_in_both_orders(self):
        one = "X0 a g b s sg13_lv_nmos ad=1p as=9p pd=1u ps=9u w=1u l=1u\n"
        other = "X1 b g a s sg13_lv_nmos ad=1p as=9p pd=1u ps=9u w=1u l=1u\n"
        for first, second in ((one, other), (other, one)):
            text = ".subckt t a b g s\n" + first + second + ".ends\n"
            device = devices(merge_fingers.merge(text))[("a", "g", "b", "s")]
            self.assertAlmostEqual(float(device["ad"]), 10e-12)
            self.assertAlmostEqual(float(device["as"]), 10e-12)
            self.assertAlmostEqual(float(device["pd"]), 10e-6)

    def test_other_gate_stays_apart(self):
        device = devices(self.merged)[("b", "h", "tail", "vssa")]
        self.assertEqual(device["ng"], "1")
        self.assertAlmostEqual(float(device["w"]), 2e-6)

    def test_other_lines_pass_through(self):
        self.assertIn("X4 a b vssa rppd l=8.2u w=2u", self.merged)
        self.assertIn("C0 a vssa 1.5e-15", self.merged)
        self.assertTrue(self.merged.rstrip().endswith(".ends"))

    def test_unknown_parameter_fails(self):
        text = ".subckt t a g s\nX0 a g s s sg13_lv_nmos w=1u l=1u m=2\n.ends\n"
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(text)

    def test_missing_width_fails(self):
        text = ".subckt t a g s\nX0 a g s s sg13_lv_nmos l=1u\n.ends\n"
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(text)

    def test_garbled_value_fails(self):
        text = ".subckt t a g s\nX0 a g s s sg13_lv_nmos w=1uu l=1u\n.ends\n"
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(text)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "merge_fingers.py"), "no_such.spice"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
