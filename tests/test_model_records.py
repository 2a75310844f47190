"""Known-answer tests of the long records' measurements on the model."""

import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import model_records  # noqa: E402
import prbs7  # noqa: E402

CASES = os.path.join(HERE, "cases")
STEP = 20e-12
BIT = 2e-9


def case(name):
    return os.path.join(CASES, name)


def ideal_out_v(bits, swing, rise, late):
    """out_v of a noise-free receiver: each bit holds +-swing, edges are linear over rise and centred on the
    bit boundary, except a rise after two zeros, which comes `late` after it."""
    def value(t):
        boundary = round(t / BIT)
        index = min(max(boundary, 1), len(bits) - 1)
        before, after = bits[index - 1], bits[index]
        centre = index * BIT + (late if (after and not before and index >= 2 and not bits[index - 2]) else 0.0)
        if before != after and abs(t - centre) < rise / 2:
            direction = 1.0 if after else -1.0
            return direction * swing * 2 * (t - centre) / rise
        level = after if t >= centre else before
        return swing if level else -swing
    count = int(len(bits) * BIT / STEP)
    return [value(index * STEP) for index in range(count)]


class WindowError(unittest.TestCase):
    def times(self):
        return [440e-9 + index * 1e-9 for index in range(81)]

    def test_constant_above_and_below_the_light(self):
        times = self.times()
        mean = 100 * 64 / 127
        self.assertAlmostEqual(model_records.window_error(times, [60.0] * 81, 440e-9, 520e-9, mean), 9.606, places=3)
        self.assertAlmostEqual(model_records.window_error(times, [40.0] * 81, 440e-9, 520e-9, mean), 10.394, places=3)

    def test_ramp_is_averaged_over_the_window(self):
        times = self.times()
        ramp = [30.0 + 60.0 * index / 80 for index in range(81)]
        self.assertAlmostEqual(model_records.window_error(times, ramp, 440e-9, 520e-9, 50.0), 10.0, places=6)
        self.assertAlmostEqual(model_records.window_error(times, ramp, 480e-9, 520e-9, 50.0), 25.0, places=6)

    def test_short_trace_fails(self):
        times = self.times()[:40]
        with self.assertRaises(model_records.RecordError):
            model_records.window_error(times, [50.0] * 40, 440e-9, 520e-9, 50.0)


class Picks(unittest.TestCase):
    def test_worst_phase_in_both_orders(self):
        self.assertEqual(model_records.worst_phase({3: 2.0, 7: 5.0}), (7, 5.0))
        self.assertEqual(model_records.worst_phase({3: 5.0, 7: 2.0}), (3, 5.0))
        self.assertEqual(model_records.worst_phase({9: 4.0, 2: 4.0}), (2, 4.0))

    def test_worst_phase_refuses_no_phases_or_nan(self):
        with self.assertRaises(model_records.RecordError):
            model_records.worst_phase({})
        with self.assertRaises(model_records.RecordError):
            model_records.worst_phase({0: 1.0, 1: float("nan")})

    def test_best_latency_in_both_orders(self):
        self.assertEqual(model_records.best_latency({0: -0.3, 1: 0.14}), 1)
        self.assertEqual(model_records.best_latency({0: 0.14, 1: -0.3}), 0)
        with self.assertRaises(model_records.RecordError):
            model_records.best_latency({})


class WeakBurst(unittest.TestCase):
    def test_latest_wake_in_both_orders(self):
        self.assertEqual(model_records.latest_wake({3: 120.0, 7: 150.0}), (7, 150.0))
        self.assertEqual(model_records.latest_wake({3: 150.0, 7: 120.0}), (3, 150.0))
        self.assertEqual(model_records.latest_wake({9: 140.0, 2: 140.0}), (2, 140.0))

    def test_a_phase_that_never_wakes_is_the_latest(self):
        self.assertEqual(model_records.latest_wake({3: 190.0, 7: None}), (7, None))
        self.assertEqual(model_records.latest_wake({3: None, 7: 190.0}), (3, None))

    def test_latest_wake_refuses_no_phases_or_nan(self):
        with self.assertRaises(model_records.RecordError):
            model_records.latest_wake({})
        with self.assertRaises(model_records.RecordError):
            model_records.latest_wake({0: 100.0, 1: float("nan")})

    def test_mean_over_the_last_bit_before_the_fall(self):
        first = 170e-9
        # 30 uA until 179 ns, then 10 uA: the last bit, 178 to 180 ns, averages 20 uA, less the 20 ps
        # sample over which the trace falls
        icors = [30.0 if first + index * STEP < 179e-9 else 10.0 for index in range(1000)]
        self.assertAlmostEqual(model_records.fall_mean(first, icors, 180e-9), 20.0, delta=0.11)
        ramp = [index * STEP * 1e9 for index in range(1000)]
        self.assertAlmostEqual(model_records.fall_mean(first, ramp, 180e-9), 9.0, delta=1e-6)
        with self.assertRaises(model_records.RecordError):
            model_records.fall_mean(179e-9, icors, 180e-9)

    def test_weak_figures(self):
        with open(case("model_records_weak.log")) as handle:
            text = handle.read()
        figures = model_records.weak_figures(text)
        self.assertEqual(figures["phase"], 38)
        self.assertAlmostEqual(figures["wake_transistor_ns"], 182.076)
        self.assertAlmostEqual(figures["wake_model_ns"], 170.075)
        self.assertAlmostEqual(figures["wake_error_pct"], 6.59)
        self.assertAlmostEqual(figures["icor_fall_model_ua"], 18.642)
        for bad in (text.replace("peak_ua=20", "peak_ua=100"), text.replace("phase=38", "phase=38.5"),
                    text.replace("phase=38", "phase=127"), text.replace(", phase=38", ""),
                    text.replace("wake_model_ns=170.075", "wake_model_ns=nan"), text + text):
            with self.subTest(bad=bad), self.assertRaises(model_records.RecordError):
                model_records.weak_figures(bad)

    def test_commit_of_a_working_copy(self):
        folder = tempfile.mkdtemp()
        try:
            log = os.path.join(folder, "weak_tt.log")
            with open(case("model_records_weak.log")) as handle:
                text = handle.read()
            for commit, expected in (("abc1234-dirty", "abc1234-dirty"), ("abc1234-clean", None)):
                with open(log, "w") as handle:
                    handle.write(text.replace("commit = abc1234", f"commit = {commit}"))
                with self.subTest(commit=commit):
                    if expected:
                        self.assertEqual(model_records.run_commit(log), expected)
                    else:
                        with self.assertRaises(model_records.RecordError):
                            model_records.run_commit(log)
        finally:
            shutil.rmtree(folder)

    def test_weak_log_names_its_corner(self):
        self.assertEqual(model_records.corner_name("build/records/weak_fast.log"), "fast")
        self.assertEqual(model_records.corner_name("build/records/params_slow.log"), "slow")

    def test_every_block_from_its_schematic(self):
        schematics = model_records.run_schematics(case("model_records_weak.log"))
        self.assertEqual(schematics, set(model_records.RECEIVER_CELLS))
        self.assertEqual(model_records.views(schematics), "every block from its schematic")
        with self.assertRaises(model_records.RecordError):
            model_records.run_schematics(case("model_records_six_schematics.log"))

    def test_weak_tables(self):
        sweep = {0: {"wake_ns": 90.0, "fall_ua": 15.0, "fall_error_ua": 15.0 - model_records.WEAK_MEAN_UA},
                 1: {"wake_ns": 210.0, "fall_ua": 19.0, "fall_error_ua": 19.0 - model_records.WEAK_MEAN_UA}}
        summary = "\n".join(model_records.weak_summary({"tt": {"weak": sweep}}))
        self.assertIn("| tt | 1 | 210.0 | 200 | MISSED | 90.0 | +4.92 to +8.92 |", summary)
        with open(case("model_records_weak.log")) as handle:
            figures = model_records.weak_figures(handle.read())
        runs = {"fast": {"figures": figures, "commit": "abc1234", "schematics": set(model_records.RECEIVER_CELLS)}}
        table = "\n".join(model_records.weak_comparison(runs))
        self.assertIn("| fast | 38 | 182.076 | 170.075 | 6.59 | met | 19.39 | 18.64 |", table)
        self.assertIn("commit abc1234, with every block from its schematic", table)


class Eye(unittest.TestCase):
    def setUp(self):
        self.bits = prbs7.prbs7()
        self.trace = ideal_out_v(self.bits, 0.05, 400e-12, 200e-12)
        self.edges = [(index + 0.5) * BIT for index in range(2, len(self.bits) - 2)]
        self.labels = self.bits[2:len(self.bits) - 2]
        self.offsets = [BIT * step / 100 for step in range(-100, 101)]

    def test_inner_opening_and_its_sign(self):
        self.assertAlmostEqual(model_records.inner_opening([(1, 0.10), (1, 0.12), (0, -0.05), (0, -0.02)]), 0.12)
        self.assertAlmostEqual(model_records.inner_opening([(0, 0.10), (0, 0.12), (1, -0.05), (1, -0.02)]), -0.17)
        with self.assertRaises(model_records.RecordError):
            model_records.inner_opening([(1, 0.1), (1, 0.2)])

    def test_known_eye(self):
        openings = model_records.eye_openings(0.0, STEP, self.trace, self.edges, self.labels, self.offsets)
        self.assertAlmostEqual(openings[100], 0.1, places=9)
        # late rises after two zeros close the eye's left side by half their delay
        self.assertAlmostEqual(model_records.horizontal_opening(self.offsets, openings), 1900e-12, delta=1e-15)

    def test_swapped_labels_close_the_eye(self):
        flipped = [1 - bit for bit in self.labels]
        openings = model_records.eye_openings(0.0, STEP, self.trace, self.edges, flipped, self.offsets)
        self.assertAlmostEqual(openings[100], -0.1, places=9)
        self.assertEqual(model_records.horizontal_opening(self.offsets, openings), 0.0)

    def test_edge_outside_the_trace_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.eye_openings(0.0, STEP, self.trace, [len(self.bits) * BIT], [1], [0.0])

    def test_longest_run_in_both_orders(self):
        openings = [-1, 1, 1, -1, 1, 1, 1, 1, -1]
        offsets = [float(index) for index in range(len(openings))]
        self.assertAlmostEqual(model_records.horizontal_opening(offsets, openings), 4.0)
        self.assertAlmostEqual(model_records.horizontal_opening(offsets, openings[::-1]), 4.0)

    def test_open_at_the_end_of_the_scan_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.horizontal_opening([0.0, 1.0, 2.0], [-1.0, 1.0, 1.0])

    def test_edges_and_their_bits(self):
        pattern = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]
        first = model_records.START_NS * 1e-9
        edges, labels = model_records.labelled_edges(pattern, first, 1001, 0)
        self.assertAlmostEqual(edges[0], 23.575e-9)
        self.assertAlmostEqual(edges[-1], 37.575e-9)
        self.assertEqual(labels, pattern[1:9])
        _, late = model_records.labelled_edges(pattern, first, 1001, 1)
        self.assertEqual(late, pattern[0:8])


class SignalStrength(unittest.TestCase):
    light = 100 * 64 / 127

    def test_settling_of_an_exponential(self):
        times, currents = model_records.read_rssi_trace(case("records_rssi_trace.txt"))
        readings = [10 * current for current in currents]
        # within 10% once exp(-t / 50 ns) < 0.1, 115.1 ns after en, at the next 1 ns sample
        settle = model_records.settling_time(times, readings, 20e-9, self.light, 0.1)
        self.assertAlmostEqual(settle, 116e-9, delta=1e-12)
        self.assertAlmostEqual(model_records.settling_time(times, readings, 20e-9, self.light, 0.5), 35e-9,
                               delta=1e-12)

    def test_a_late_excursion_counts_in_either_order(self):
        times = [index * 1e-9 for index in range(100)]
        early = [50.0 if 10 <= index < 30 or index >= 60 else 20.0 for index in range(100)]
        late = [20.0 if 10 <= index < 40 else 50.0 for index in range(100)]
        self.assertAlmostEqual(model_records.settling_time(times, early, 0.0, 50.0, 0.1), 60e-9, delta=1e-12)
        self.assertAlmostEqual(model_records.settling_time(times, late, 0.0, 50.0, 0.1), 40e-9, delta=1e-12)

    def test_a_trace_inside_from_its_start_settles_at_its_first_sample(self):
        times = [index * 1e-9 for index in range(100)]
        self.assertAlmostEqual(model_records.settling_time(times, [50.0] * 100, 20.5e-9, 50.0, 0.1), 0.5e-9,
                               delta=1e-15)

    def test_swapped_sign_or_halved_reading_never_settles(self):
        times = [index * 1e-9 for index in range(100)]
        for reading in (-50.0, 25.0):
            with self.subTest(reading=reading), self.assertRaises(model_records.RecordError):
                model_records.settling_time(times, [reading] * 100, 0.0, 50.0, 0.1)

    def test_readings_of_a_trace(self):
        times, currents = model_records.read_rssi_trace(case("records_rssi_trace.txt"))
        record = model_records.rssi_readings(times, currents, self.light, (0.25, 0.38))
        self.assertAlmostEqual(record["settle_ns"], 116.0, places=6)
        # the period up to the last reading holds the tail of the exponential, exp(-126 / 50) to exp(-380 / 50)
        tail = self.light * 50 * (math.exp(-126 / 50) - math.exp(-380 / 50)) / 254
        self.assertAlmostEqual(record["error_ua"], -tail, delta=0.01)
        self.assertAlmostEqual(record["error_pct"], -100 * tail / self.light, delta=0.02)
        self.assertAlmostEqual(record["ripple_ua"], self.light * (math.exp(-126 / 50) - math.exp(-380 / 50)),
                               delta=0.01)
        at, reading, mean = record["samples"][0]
        self.assertEqual(at, 0.25)
        self.assertAlmostEqual(reading, self.light * (1 - math.exp(-5)), delta=0.01)
        # dark for the 4 ns of the period before en, then the exponential's rise
        self.assertAlmostEqual(mean, self.light * (250 - 50 * (1 - math.exp(-5))) / 254, delta=0.01)

    def test_a_trace_shorter_than_the_readings_fails(self):
        times, currents = model_records.read_rssi_trace(case("records_rssi_trace.txt"))
        with self.assertRaises(model_records.RecordError):
            model_records.rssi_readings(times, currents, self.light, (0.3, 0.5))
        with self.assertRaises(model_records.RecordError):
            model_records.rssi_readings(times[:250], currents[:250], self.light, (0.3,))

    def test_moving_mean_of_a_ramp_and_a_step(self):
        times = [index * 1e-9 for index in range(101)]
        ramp = [2.0 * index for index in range(101)]
        out_times, means = model_records.moving_mean(times, ramp, 10e-9)
        self.assertAlmostEqual(out_times[0], 10e-9)
        self.assertEqual(len(means), 91)
        # a ramp's mean over the window is its value half a window back
        self.assertAlmostEqual(means[0], 10.0)
        self.assertAlmostEqual(means[-1], 190.0)
        step = [0.0 if index < 50 else 1.0 for index in range(101)]
        _, means = model_records.moving_mean(times, step, 10.5e-9)
        # the 1 ns edge from 49 to 50 ns, then 5 ns of the high level in a 10.5 ns window ending at 55 ns
        self.assertAlmostEqual(means[55 - 11], 5.5 / 10.5, places=9)
        self.assertAlmostEqual(means[-1], 1.0)

    def test_period_mean_settles_later_than_a_level_and_sooner_than_its_ripple(self):
        times = [index * 1e-9 for index in range(2000)]
        # a step to the target at 100 ns with a ripple of 8% that the band's 10% still holds
        readings = [0.0 if index < 100 else 50.0 * (1 + 0.08 * (1 if index % 20 < 10 else -1))
                    for index in range(2000)]
        self.assertAlmostEqual(model_records.settling_time(times, readings, 0.0, 50.0, 0.1), 100e-9, delta=1e-12)
        mean_times, means = model_records.moving_mean(times, readings, 200e-9)
        # the period mean reaches 90% once 180 of its 200 ns hold the level, 280 ns in
        self.assertAlmostEqual(model_records.settling_time(mean_times, means, 0.0, 50.0, 0.1), 280e-9, delta=3e-9)

    def test_moving_mean_longer_than_the_trace_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.moving_mean([0.0, 1e-9, 2e-9], [1.0, 1.0, 1.0], 5e-9)

    def test_gapped_garbled_or_missing_trace_fails(self):
        for name in ("records_rssi_trace_gap.txt", "records_trace.txt", "records_no_such_rssi.txt"):
            with self.subTest(name=name), self.assertRaises(model_records.RecordError):
                model_records.read_rssi_trace(case(name))


class Files(unittest.TestCase):
    def test_trace_past_ten_microseconds(self):
        first, outs, icors = model_records.read_trace(case("records_trace.txt"))
        self.assertAlmostEqual(first, 20.34e-6)
        self.assertEqual(len(outs), 6)
        self.assertAlmostEqual(outs[3], 0.0155)
        self.assertAlmostEqual(icors[5], 50.6)

    def test_garbled_or_gapped_or_missing_trace_fails(self):
        for name in ("records_trace_garbled.txt", "records_trace_gap.txt", "records_no_such_trace.txt"):
            with self.subTest(name=name), self.assertRaises(model_records.RecordError):
                model_records.read_trace(case(name))

    def test_fall_current(self):
        with open(case("records_model_output.txt")) as handle:
            text = handle.read()
        self.assertAlmostEqual(model_records.fall_current(text), 48.9797)
        for bad in (text.replace("48.9797", "nan"), text.replace("48.9797", "4a.9797"),
                    text.replace("icor_fast_fall_ua", "icor_fall"), text + text):
            with self.subTest(bad=bad), self.assertRaises(model_records.RecordError):
                model_records.fall_current(bad)

    def test_fitted_parameters(self):
        params = model_records.read_params(case("records_params.svh"))
        self.assertAlmostEqual(params["RssiRatio"], 0.09992727)
        self.assertAlmostEqual(params["ZtLimitLowV"], 0.6944073)
        self.assertEqual(len(params), 6)
        for name in ("records_params_garbled.svh", "records_model_output.txt", "records_no_such.svh"):
            with self.subTest(name=name), self.assertRaises(model_records.RecordError):
                model_records.read_params(case(name))

    def test_burst_figures(self):
        with open(case("records_burst.log")) as handle:
            text = handle.read()
        figures = model_records.burst_figures(text)
        self.assertAlmostEqual(figures["wake_transistor_ns"], 36.076)
        self.assertAlmostEqual(figures["wake_model_ns"], 34.075)
        self.assertAlmostEqual(figures["wake_error_pct"], 5.55)
        self.assertAlmostEqual(figures["zt_limit_low_mv"], 694.4)
        for bad in (text.replace("peak_ua=200", "peak_ua=100"), text.replace("wake_model_ns=34.075", "wake_model_ns=nan"),
                    text.replace("wake_model_ns=34.075", "wake_model_ns=3a.075"),
                    text.replace(", wake_error_pct=5.55", ""), text + text):
            with self.subTest(bad=bad), self.assertRaises(model_records.RecordError):
                model_records.burst_figures(bad)

    def test_failed_or_unfinished_params_run_fails(self):
        for name in ("records_params_failed.log", "records_params_unfinished.log"):
            with self.subTest(name=name), self.assertRaises(model_records.RecordError):
                model_records.run_folder(case(name))

    def test_commit_of_a_run(self):
        self.assertEqual(model_records.run_commit(case("records_params_failed.log")), "abc1234")
        for name in ("records_params_two_commits.log", "records_model_output.txt", "records_no_such.log"):
            with self.subTest(name=name), self.assertRaises(model_records.RecordError):
                model_records.run_commit(case(name))

    def test_views_of_a_run(self):
        schematics = model_records.run_schematics(case("records_params_failed.log"))
        self.assertEqual(schematics, {"offset_loop", "bias", "post_amp", "injector"})
        self.assertEqual(model_records.views(schematics),
                         "bias, injector, offset_loop, post_amp from their schematics and every other block "
                         "extracted from its layout")
        self.assertEqual(model_records.views(set()), "every block extracted from its layout")
        with self.assertRaises(model_records.RecordError):
            model_records.run_schematics(case("records_params_unfinished.log"))

    def test_commits_named_once_or_by_corner(self):
        self.assertEqual(model_records.commits({"slow": "abc1234", "tt": "abc1234"}), "commit abc1234")
        self.assertEqual(model_records.commits({"slow": "abc1234", "tt": "def5678"}),
                         "commits abc1234 (slow), def5678 (tt)")
        with self.assertRaises(model_records.RecordError):
            model_records.commits({})
        self.assertEqual(model_records.commits({"tt": "abc1234-dirty"}), "commit abc1234 with uncommitted changes")

    def test_params_run_without_its_file_fails(self):
        folder = tempfile.mkdtemp()
        try:
            log = os.path.join(folder, "params_tt.log")
            shutil.copy(case("records_params_failed.log"), log)
            with open(log) as handle:
                text = handle.read().replace("exit = 1", "exit = 0")
            with open(log, "w") as handle:
                handle.write(text)
            os.makedirs(os.path.join(folder, "params_tt", "spec"))
            with self.assertRaises(model_records.RecordError):
                model_records.run_folder(log)
            os.makedirs(os.path.join(folder, "params_tt", "spec", "tt"))
            with open(os.path.join(folder, "params_tt", "spec", "tt", "model_params.svh"), "w") as handle:
                handle.write("defparam dut.VddaV = 1.2;\n")
            self.assertEqual(model_records.run_folder(log), os.path.join(folder, "params_tt", "spec", "tt"))
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
