"""Tests of the element area sum."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import device_area  # noqa: E402


class Areas(unittest.TestCase):
    def test_known_block(self):
        areas = device_area.block_areas(os.path.join(HERE, "cases", "area_block.sp"))
        self.assertEqual(list(areas), ["area_case"])
        self.assertAlmostEqual(areas["area_case"]["mos"], 20.0, places=6)
        self.assertAlmostEqual(areas["area_case"]["resistor"], 10.0, places=6)
        self.assertAlmostEqual(areas["area_case"]["capacitor"], 64.0, places=6)

    def test_units(self):
        self.assertAlmostEqual(device_area.length("0.13u", "x"), 0.13e-6)
        self.assertAlmostEqual(device_area.length("130n", "x"), 0.13e-6)
        self.assertAlmostEqual(device_area.length("1.3e-7", "x"), 0.13e-6)

    def test_missing_length_fails(self):
        with self.assertRaises(device_area.AreaError):
            device_area.block_areas(os.path.join(HERE, "cases", "area_garbled.sp"))

    def test_garbled_value_fails(self):
        with self.assertRaises(device_area.AreaError):
            device_area.length("ten", "x")

    def test_missing_file_fails(self):
        with self.assertRaises(device_area.AreaError):
            device_area.block_areas(os.path.join(HERE, "cases", "no_such_file.sp"))


if __name__ == "__main__":
    unittest.main()
