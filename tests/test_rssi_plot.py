import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import rssi_plot  # noqa: E402

with open(os.path.join(HERE, "cases", "rssi_run.log")) as handle:
    RUN = handle.read()


class Readings(unittest.TestCase):
    def test_known_points(self):
        points = rssi_plot.readings(RUN)
        self.assertEqual(len(points), 6)
        self.assertEqual(points[4], (50.0, 48.7817, 48.8352))
        self.assertEqual(points[0][0], 0.0)

    def test_worst_error(self):
        # 10 uA reads 9.1043: 8.957% of 10 uA is the worst point of the case
        self.assertAlmostEqual(rssi_plot.worst_error_pct(rssi_plot.readings(RUN)), 8.957, places=3)

    def test_worst_in_either_order(self):
        low = [(0.0, 0.5, 0.5), (10.0, 8.0, 8.0), (100.0, 95.0, 95.0)]
        high = [(0.0, 0.5, 0.5), (10.0, 9.5, 9.5), (100.0, 80.0, 80.0)]
        self.assertAlmostEqual(rssi_plot.worst_error_pct(low), 20.0)
        self.assertAlmostEqual(rssi_plot.worst_error_pct(high), 20.0)
        self.assertAlmostEqual(rssi_plot.worst_error_pct(list(reversed(high))), 20.0)

    def test_below_ten_ua_uses_ten(self):
        self.assertAlmostEqual(rssi_plot.worst_error_pct([(5.0, 4.0, 4.0)]), 10.0)

    def test_missing_or_garbled(self):
        with self.assertRaises(rssi_plot.PlotError):
            rssi_plot.readings(RUN.replace("light 25 uA", "light 20 uA"))
        with self.assertRaises(rssi_plot.PlotError):
            rssi_plot.readings("\n".join(RUN.splitlines()[:-1]))
        with self.assertRaises(rssi_plot.PlotError):
            rssi_plot.readings(RUN.replace("reading 48.7817", "reading 48.78.17"))
        with self.assertRaises(rssi_plot.PlotError):
            rssi_plot.readings("")


if __name__ == "__main__":
    unittest.main()
