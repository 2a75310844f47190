"""Tests of the PRBS7 stimulus."""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import prbs7  # noqa: E402


class Sequence(unittest.TestCase):
    def test_period_and_balance(self):
        bits = prbs7.prbs7(count=2 * prbs7.PERIOD)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)

    def test_every_nonzero_window_once(self):
        bits = prbs7.prbs7(count=127 + 6)
        windows = {tuple(bits[index:index + 7]) for index in range(127)}
        self.assertEqual(len(windows), 127)
        self.assertNotIn((0,) * 7, windows)

    def test_recurrence(self):
        # x^7 + x^6 + 1: each bit is the XOR of the bits 6 and 7 places before it
        bits = prbs7.prbs7(count=200)
        for index in range(7, 200):
            self.assertEqual(bits[index], bits[index - 6] ^ bits[index - 7])

    def test_zero_seed_refused(self):
        with self.assertRaises(ValueError):
            prbs7.prbs7(seed=0)


class Stimulus(unittest.TestCase):
    def test_edges_at_bit_boundaries(self):
        points = prbs7.pwl_points([0, 1, 1, 0], 2.0, 100.0, 100.0, start_ns=20.0)
        self.assertEqual(points, [(0.0, 0.0), (22.0, 0.0), (22.1, 100.0), (26.0, 100.0), (26.1, 0.0), (28.0, 0.0)])

    def test_worst_phase_is_worst(self):
        bits = prbs7.prbs7()
        mean = sum(bits) / len(bits)

        def weight(phase):
            pattern = prbs7.rotate(bits, phase)
            return abs(sum((pattern[index % 127] - mean) * math.exp(-(160 - (index + 0.5) * 2) / 50) for index in range(80)))

        phase = prbs7.worst_phase(bits, 2.0, 160.0, 50.0)
        self.assertEqual(weight(phase), max(weight(other) for other in range(127)))
        self.assertGreater(weight(phase), 2 * weight(0))


if __name__ == "__main__":
    unittest.main()
