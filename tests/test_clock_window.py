import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import clock_window  # noqa: E402

GOOD = "latency_bits = 2\nerrors = 0\nchecked = 149\nwake_ns = 28.125\nearly_errors = 0\n"


class ParseRun(unittest.TestCase):
    def test_figures(self):
        figures = clock_window.parse_run(GOOD)
        self.assertEqual(figures, {"errors": 0, "checked": 149, "wake_ns": 28.125, "early_errors": 0})
        self.assertTrue(clock_window.passes(figures))

    def test_errors_fail(self):
        self.assertFalse(clock_window.passes(clock_window.parse_run(GOOD.replace("errors = 0\nchecked", "errors = 3\nchecked"))))
        self.assertFalse(clock_window.passes(clock_window.parse_run(GOOD.replace("early_errors = 0", "early_errors = 1"))))
        self.assertFalse(clock_window.passes(clock_window.parse_run(GOOD.replace("checked = 149", "checked = 0"))))

    def test_no_wake_fails(self):
        text = "latency_bits = 0\nerrors = 60\nchecked = 149\nlink_check: no run of 16 correct bits after en\n"
        figures = clock_window.parse_run(text)
        self.assertIsNone(figures["wake_ns"])
        self.assertFalse(clock_window.passes(figures))

    def test_missing_or_garbled(self):
        with self.assertRaises(clock_window.WindowError):
            clock_window.parse_run(GOOD.replace("wake_ns = 28.125\n", ""))
        with self.assertRaises(clock_window.WindowError):
            clock_window.parse_run(GOOD.replace("errors = 0\nchecked", "errors = x\nchecked"))
        with self.assertRaises(clock_window.WindowError):
            clock_window.parse_run(GOOD + "errors = 0\n")
        with self.assertRaises(clock_window.WindowError):
            clock_window.parse_run("")


class Window(unittest.TestCase):
    def test_known_window(self):
        results = {0: True, -100: True, -200: True, -300: False, 100: True, 200: False}
        self.assertEqual(clock_window.window(results), (-200, 100))

    def test_sides_not_swapped(self):
        results = {0: True, -100: False, 100: True, 200: True, 300: True, 400: False}
        self.assertEqual(clock_window.window(results), (0, 300))

    def test_unbounded_side_fails(self):
        with self.assertRaises(clock_window.WindowError):
            clock_window.window({0: True, -100: False, 100: True})

    def test_nominal_must_pass(self):
        with self.assertRaises(clock_window.WindowError):
            clock_window.window({0: False, -100: True, 100: True})


if __name__ == "__main__":
    unittest.main()
