import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import model_fit  # noqa: E402
import model as model_bench  # noqa: E402


def scratch_file(test, text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    handle.write(text)
    handle.close()
    test.addCleanup(os.unlink, handle.name)
    return handle.name


def log_grid(low, high, count):
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


class ShelfStepTest(unittest.TestCase):
    def test_shelf_behind_fast_poles_is_one_exponential(self):
        times = [0.0, 1.5e-9, 3e-9, 60e-9]
        response = model_fit.shelf_step(100e9, 0.7, 0.09, 1.5e-9, times)
        for t, value in zip(times[1:], response[1:]):
            self.assertAlmostEqual(value, 1 - 0.09 * math.exp(-t / 1.5e-9), delta=1e-3)
        self.assertAlmostEqual(response[0], 0.0, delta=1e-9)

    def test_two_poles_alone_overshoot_by_their_q(self):
        q = 0.8
        damping = 1 / (2 * q)
        overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
        peak_time = 1 / (700e6 * math.sqrt(1 - damping ** 2) * 2)
        response = model_fit.shelf_step(700e6, q, 0.0, 1e-9, [peak_time])
        self.assertAlmostEqual(response[0], 1 + overshoot, delta=1e-6)

    def test_coinciding_poles_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.shelf_step(700e6, 0.5, 0.09, 1.5e-9, [1e-9])

    def fit(self, f0, q, share, tau):
        times = [index * 0.1e-9 for index in range(101)]
        return model_fit.fit_shelf_step(times, model_fit.shelf_step(f0, q, share, tau, times), (0.5e-9, 10e-9))

    def test_recovers_poles_and_shelf(self):
        f0, q, share, tau = self.fit(700e6, 0.6, 0.09, 1.5e-9)
        self.assertAlmostEqual(f0, 700e6, delta=0.02 * 700e6)
        self.assertAlmostEqual(q, 0.6, delta=0.02)
        self.assertAlmostEqual(share, 0.09, delta=0.005)
        self.assertAlmostEqual(tau, 1.5e-9, delta=0.05e-9)

    def test_two_poles_without_a_shelf(self):
        f0, q, share, _ = self.fit(640e6, 0.75, 0.0, 1.5e-9)
        self.assertAlmostEqual(f0, 640e6, delta=0.02 * 640e6)
        self.assertAlmostEqual(q, 0.75, delta=0.02)
        self.assertLess(share, 0.005)

    def test_short_or_broken_responses_fail(self):
        times = [index * 0.1e-9 for index in range(101)]
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_shelf_step(times[:10], [1.0] * 10, (0.5e-9, 10e-9))
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_shelf_step(times, [float("nan")] * len(times), (0.5e-9, 10e-9))

    def test_step_file(self):
        ohms, f0, q, share, shelf_hz = model_bench.tia_step(os.path.join(CASES, "model_step.dat"))
        self.assertAlmostEqual(ohms, 1500.0, delta=1.0)
        self.assertAlmostEqual(f0, 700e6, delta=0.02 * 700e6)
        self.assertAlmostEqual(q, 0.6, delta=0.02)
        self.assertAlmostEqual(share, 0.09, delta=0.005)
        self.assertAlmostEqual(shelf_hz, 1 / (2 * math.pi * 1.5e-9), delta=0.04 / (2 * math.pi * 1.5e-9))

    def test_inverted_step_keeps_its_sign(self):
        with open(os.path.join(CASES, "model_step.dat")) as handle:
            rows = [line.split() for line in handle if line.strip()]
        path = scratch_file(self, "".join(f"{t} {-float(v):.8e}\n" for t, v in rows))
        ohms, _, _, share, _ = model_bench.tia_step(path)
        self.assertAlmostEqual(ohms, -1500.0, delta=1.0)
        self.assertAlmostEqual(share, 0.09, delta=0.005)

    def test_garbled_short_or_missing_step_fails(self):
        with open(os.path.join(CASES, "model_step.dat")) as handle:
            short = "".join(line for line in handle if float(line.split()[0]) < 12e-9)
        paths = [os.path.join(CASES, "model_step_garbled.dat"), os.path.join(CASES, "model_no_such_step.dat"),
                 scratch_file(self, short)]
        for path in paths:
            with self.subTest(path=path), self.assertRaises((model_bench.BenchError, model_fit.FitError)):
                model_bench.tia_step(path)


class TimeFitTest(unittest.TestCase):
    def test_exponential_start_and_tau(self):
        times = [index * 0.1e-9 for index in range(2000)]
        start, tau = 5e-9, 13.5e-9
        values = [1.2 if t < start else 0.86 + 0.34 * math.exp(-(t - start) / tau) for t in times]
        fitted_start, fitted_tau = model_fit.exponential_settling(times, values, 1.2, 0.86, 0.02, 0.5)
        self.assertAlmostEqual(fitted_tau, tau, delta=0.01 * tau)
        self.assertAlmostEqual(fitted_start, start, delta=0.1e-9)

    def test_decay_constant(self):
        times = [index * 1e-9 for index in range(300)]
        values = [80e-6 * math.exp(-t / 45e-9) for t in times]
        self.assertAlmostEqual(model_fit.decay_constant(times, values, 20e-9, 80e-9), 45e-9, delta=0.2e-9)

    def test_growth_is_no_decay(self):
        times = [index * 1e-9 for index in range(100)]
        with self.assertRaises(model_fit.FitError):
            model_fit.decay_constant(times, [math.exp(t / 1e-8) for t in times], 10e-9, 80e-9)

    def test_settle_time_last_exit(self):
        times = [index * 1e-9 for index in range(100)]
        values = [0.0 if t < 24.5e-9 else 40e-6 for t in times]
        self.assertAlmostEqual(model_fit.settle_time(times, values, 20e-9, 0.05), 4e-9, delta=1e-12)

    def test_crossings_in_both_directions(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 0.0, 1.0]
        self.assertAlmostEqual(model_fit.crossing_time(times, values, 0.5, 0.0, falling=False), 0.5)
        self.assertAlmostEqual(model_fit.crossing_time(times, values, 0.5, 0.0, falling=True), 1.5)
        self.assertAlmostEqual(model_fit.crossing_time(times, values, 0.5, 1.6, falling=False), 2.5)
        with self.assertRaises(model_fit.FitError):
            model_fit.crossing_time(times, values, 2.0, 0.0)

    def test_mean_over(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 2.0, 2.0, 8.0]
        self.assertAlmostEqual(model_fit.mean_over(times, values, 1.0, 2.0), 2.0)
        self.assertAlmostEqual(model_fit.mean_over(times, values, 0.0, 1.0), 1.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.mean_over(times, values, 2.0, 5.0)


class StaticFitTest(unittest.TestCase):
    def test_slope_at_centre(self):
        xs = [index * 1e-3 for index in range(-4, 5)]
        ys = [250e-6 * x + 55e-6 + (x * 10) ** 3 * 1e-6 for x in xs]
        self.assertAlmostEqual(model_fit.slope_at(xs, ys, 0.0, 2e-3), 250e-6, delta=1e-6)

    def test_bandwidth_of_one_pole(self):
        freqs = log_grid(1e6, 1e10, 400)
        mags = [16.0 / abs(1 + 1j * f / 900e6) for f in freqs]
        self.assertAlmostEqual(model_fit.bandwidth(freqs, mags, 16.0), 900e6, delta=9e6)

    def test_triode_knee_and_span(self):
        voltages = [0.5 + 0.005 * index for index in range(140)]
        currents = [61e-6 * model_fit.triode(v, 0.78, 0.27) - 5e-6 for v in voltages]
        knee, span = model_fit.triode_fit(voltages, [i + 5e-6 for i in currents])
        self.assertAlmostEqual(knee, 0.78, delta=0.005)
        self.assertAlmostEqual(span, 0.27, delta=0.005)
        self.assertEqual(model_fit.triode(0.6, 0.78, 0.27), 1.0)
        self.assertEqual(model_fit.triode(1.2, 0.78, 0.27), 0.0)
        self.assertAlmostEqual(model_fit.triode(0.78 + 0.135, 0.78, 0.27), 0.75)

    def test_gain_through_the_origin(self):
        points = [(x * 1e-3, 1.13 * x * 1e-3 + (0.5e-3 if x % 2 else -0.5e-3)) for x in range(3, 61)]
        self.assertAlmostEqual(model_fit.gain_fit(points), 1.13, delta=0.005)
        inverted = [(x, -y) for x, y in points]
        self.assertAlmostEqual(model_fit.gain_fit(inverted), -1.13, delta=0.005)

    def test_gain_without_points_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.gain_fit([(0.01, 0.011), (0.02, 0.022)])
        with self.assertRaises(model_fit.FitError):
            model_fit.gain_fit([(0.0, 1.0)] * 6)
        with self.assertRaises(model_fit.FitError):
            model_fit.gain_fit([(float("nan"), 1.0)] * 6)

    def test_triode_without_current_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.triode_fit([0.5, 0.6, 0.7], [-1e-6, -2e-6, -3e-6])


def tia_sweep(high, low, ohms, offset=0.0, step=2e-6):
    """Input currents and outputs of a TIA whose output is L tanh(x / L) on each side."""
    currents = [index * step for index in range(-100, 151)]
    outputs = []
    for current in currents:
        drive = ohms * current
        limit = high if drive >= 0 else low
        outputs.append(offset + limit * math.tanh(drive / limit))
    return currents, outputs


class OutputLimitTest(unittest.TestCase):
    def test_limits_on_both_sides(self):
        currents, outputs = tia_sweep(0.45, 0.70, 1550.0, offset=2e-3)
        high, low = model_fit.output_limits(currents, outputs, 10e-6)
        self.assertAlmostEqual(high, 0.45, delta=0.005)
        self.assertAlmostEqual(low, 0.70, delta=0.01)

    def test_sides_in_the_other_order(self):
        currents, outputs = tia_sweep(0.70, 0.45, 1550.0)
        high, low = model_fit.output_limits(currents, outputs, 10e-6)
        self.assertAlmostEqual(high, 0.70, delta=0.01)
        self.assertAlmostEqual(low, 0.45, delta=0.005)

    def test_inverted_transfer_keys_the_limits_by_output(self):
        currents, outputs = tia_sweep(0.45, 0.70, 1550.0)
        high, low = model_fit.output_limits(currents, [-value for value in outputs], 10e-6)
        self.assertAlmostEqual(high, 0.70, delta=0.01)
        self.assertAlmostEqual(low, 0.45, delta=0.005)

    def test_fold_back_past_the_peak_is_left_out(self):
        currents, outputs = tia_sweep(0.45, 0.70, 1550.0)
        folded = [value - 200 * (current - 280e-6) if current > 280e-6 else value
                  for current, value in zip(currents, outputs)]
        high, _ = model_fit.output_limits(currents, folded, 10e-6)
        self.assertAlmostEqual(high, 0.45, delta=0.005)

    def test_linear_or_broken_sweeps_fail(self):
        currents = [index * 2e-6 for index in range(-100, 151)]
        with self.assertRaises(model_fit.FitError):
            model_fit.output_limits(currents, [1550.0 * current for current in currents], 10e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.output_limits(currents, [0.0] * len(currents), 10e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.output_limits(currents[100:], [1550.0 * current for current in currents[100:]], 10e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.output_limits(currents, [float("nan")] * len(currents), 10e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.output_limits(currents, currents[:-1], 10e-6)

    def test_sweep_file(self):
        high, low = model_bench.output_limits(os.path.join(CASES, "model_limit.dat"))
        self.assertAlmostEqual(high, 0.45, delta=0.005)
        self.assertAlmostEqual(low, 0.70, delta=0.01)

    def test_sweep_with_gm2_on_or_garbled_fails(self):
        for name in ("model_limit_gm2_on.dat", "model_limit_garbled.dat", "model_no_such_limit.dat"):
            with self.subTest(name=name), self.assertRaises((model_bench.BenchError, model_fit.FitError)):
                model_bench.output_limits(os.path.join(CASES, name))


class RssiRatioTest(unittest.TestCase):
    def test_ratio(self):
        self.assertAlmostEqual(model_fit.rssi_ratio(4.946e-6, 49.5e-6, 0.14, 28e-9, 100e-9), 0.09992, places=5)
        self.assertAlmostEqual(model_fit.rssi_ratio(9.9e-6, 49.5e-6, 0.14, -28e-9, 100e-9), 0.2, places=5)

    def test_unsettled_loop_fails_in_both_directions(self):
        for gm1 in (150e-9, -150e-9):
            with self.subTest(gm1=gm1), self.assertRaises(model_fit.FitError):
                model_fit.rssi_ratio(4.946e-6, 49.5e-6, 0.14, gm1, 100e-9)

    def test_wrong_directions_fail(self):
        for args in ((4.946e-6, 49.5e-6, -0.09, 0.0), (-4.946e-6, 49.5e-6, 0.14, 0.0),
                     (4.946e-6, -49.5e-6, 0.14, 0.0), (4.946e-6, float("nan"), 0.14, 0.0)):
            with self.subTest(args=args), self.assertRaises(model_fit.FitError):
                model_fit.rssi_ratio(*args, 100e-9)

    def test_operating_point_log(self):
        with open(os.path.join(CASES, "model_rssi_op.log")) as handle:
            text = handle.read()
        self.assertAlmostEqual(model_bench.rssi_ratio(text, 20e-6), 4.94593e-6 / 4.94953e-5, places=7)

    def test_failed_or_unsettled_operating_point_fails(self):
        for name in ("model_rssi_transient.log", "model_rssi_unsettled.log", "model_rssi_reversed.log",
                     "model_rssi_missing.log"):
            with open(os.path.join(CASES, name)) as handle:
                text = handle.read()
            with self.subTest(name=name), self.assertRaises((model_bench.BenchError, model_fit.FitError)):
                model_bench.rssi_ratio(text, 20e-6)


class SecondPoleTest(unittest.TestCase):
    def test_recovers_the_slower_pole(self):
        freqs = log_grid(1e5, 1e9, 400)
        mags = [20e-6 / abs((1 + 1j * f / 14.6e6) * (1 + 1j * f / 3.6e6)) for f in freqs]
        measured = model_fit.bandwidth(freqs, mags, mags[0])
        self.assertAlmostEqual(model_fit.second_pole(measured, 14.6e6), 3.6e6, delta=0.02 * 3.6e6)

    def test_bandwidth_above_the_first_pole_fails(self):
        for bandwidth in (20e6, 14.6e6, 0.0):
            with self.subTest(bandwidth=bandwidth), self.assertRaises(model_fit.FitError):
                model_fit.second_pole(bandwidth, 14.6e6)


def steering_sweep(tail, gm, centre, offsets=None):
    offsets = offsets or [-0.9 + 0.005 * index for index in range(341)]
    return offsets, [model_fit.steering(v, tail, gm, centre) for v in offsets]


def columns(xs, *ys):
    return "".join(" ".join(f"{x:.9e} {y[index]:.9e}" for y in ys) + "\n" for index, x in enumerate(xs))


class SteeringTest(unittest.TestCase):
    def test_half_tail_at_the_centre_and_slope_there(self):
        self.assertAlmostEqual(model_fit.steering(0.05, 106e-6, 314e-6, 0.05), 53e-6)
        slope = (model_fit.steering(0.051, 106e-6, 314e-6, 0.05) - model_fit.steering(0.049, 106e-6, 314e-6, 0.05)) / 2e-3
        self.assertAlmostEqual(slope, -314e-6, delta=0.5e-6)
        self.assertLess(model_fit.steering(0.5, 106e-6, 314e-6, 0.05), 1e-6)
        self.assertGreater(model_fit.steering(-0.4, 106e-6, 314e-6, 0.05), 105e-6)

    def test_fit_recovers_gm_and_centre_on_either_side_of_vref(self):
        for centre in (0.063, -0.041):
            offsets, currents = steering_sweep(106e-6, 314e-6, centre)
            with self.subTest(centre=centre):
                gm, fitted = model_fit.steering_fit(offsets, currents, 106e-6, 5e-6, 60e-6)
                self.assertAlmostEqual(gm, 314e-6, delta=1e-6)
                self.assertAlmostEqual(fitted, centre, delta=0.2e-3)

    def test_errors_at_the_levels(self):
        offsets, currents = steering_sweep(106e-6, 314e-6, 0.02)
        # a measured curve 2 uA above the fit toward zero current, and none at the full tail
        shifted = [i + 2e-6 * (1 - i / 106e-6) for i in currents]
        errors = model_fit.steering_errors(offsets, shifted, 106e-6, 314e-6, 0.02, (10e-6, 50e-6))
        self.assertAlmostEqual(errors[10e-6], -2e-6 * (1 - 10 / 106), delta=0.05e-6)
        self.assertAlmostEqual(errors[50e-6], -2e-6 * (1 - 50 / 106), delta=0.05e-6)
        lowered = [i - 2e-6 * (1 - i / 106e-6) for i in currents]
        errors = model_fit.steering_errors(offsets, lowered, 106e-6, 314e-6, 0.02, (10e-6,))
        self.assertAlmostEqual(errors[10e-6], 2e-6 * (1 - 10 / 106), delta=0.05e-6)

    def test_crossing_of_a_falling_trace(self):
        self.assertAlmostEqual(model_fit.level_crossing([0.0, 1.0, 2.0], [30.0, 10.0, 0.0], 20.0), 0.5)
        with self.assertRaises(model_fit.FitError):
            model_fit.level_crossing([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 20.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.level_crossing([0.0, 1.0, 2.0], [30.0, 25.0, 21.0], 20.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.level_crossing([0.0, 1.0, 2.0, 3.0], [30.0, 10.0, 30.0, 10.0], 20.0)
        # leakage that creeps up far below the level leaves the crossing alone
        self.assertAlmostEqual(model_fit.level_crossing([0.0, 1.0, 2.0, 3.0], [30.0, 10.0, 1e-13, 2e-13], 20.0), 0.5)

    def test_short_or_broken_curves_fail(self):
        offsets, currents = steering_sweep(106e-6, 314e-6, 0.02)
        with self.assertRaises(model_fit.FitError):
            model_fit.steering_fit(offsets[250:], currents[250:], 106e-6, 5e-6, 60e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.steering_fit(offsets, currents, 50e-6, 5e-6, 60e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.steering_fit(offsets, [float("nan")] * len(currents), 106e-6, 5e-6, 60e-6)

    def test_sweep_file(self):
        offsets, currents = steering_sweep(106e-6, 314e-6, 0.0185)
        path = scratch_file(self, columns(offsets, offsets, currents))
        tail, gm, centre, errors = model_bench.steering_curve(path)
        self.assertAlmostEqual(tail, 106e-6, delta=0.05e-6)
        self.assertAlmostEqual(gm, 314e-6, delta=1e-6)
        self.assertAlmostEqual(centre, 0.0185, delta=0.2e-3)
        self.assertEqual(sorted(errors), [10e-6, 30e-6, 50e-6])

    def test_curve_that_no_tanh_follows_fails(self):
        # 500 uS down to 30 uA and 80 uS below it, which a tanh misses by about 6 uA at 30 and 50 uA
        offsets = [-0.9 + 0.005 * index for index in range(341)]
        currents = [min(100e-6, max(0.0, 50e-6 - 500e-6 * v if v < 0.04 else 30e-6 - 80e-6 * (v - 0.04)))
                    for v in offsets]
        path = scratch_file(self, columns(offsets, offsets, currents))
        with self.assertRaises(model_bench.BenchError):
            model_bench.steering_curve(path)

    def test_garbled_or_missing_sweep_fails(self):
        for path in (os.path.join(CASES, "model_gm2_garbled.dat"), os.path.join(CASES, "model_no_such_gm2.dat")):
            with self.subTest(path=path), self.assertRaises((model_bench.BenchError, model_fit.FitError)):
                model_bench.steering_curve(path)


def miller(freqs, capacitance, series):
    """Real and imaginary vint per unit current into gm1_out of a capacitance with a series resistance."""
    z = [-1 / (2j * math.pi * f * capacitance) - series for f in freqs]
    return [value.real for value in z], [value.imag for value in z]


class IntegratorTest(unittest.TestCase):
    def test_capacitance_and_series_resistance_of_either_sign(self):
        freqs = log_grid(1e5, 1e7, 41)
        for series in (-800.0, 87.0):
            with self.subTest(series=series):
                real, imag = miller(freqs, 10.3e-12, series)
                capacitance, fitted, share = model_fit.integrator(freqs, real, imag, 1e6, 3e6)
                self.assertAlmostEqual(capacitance, 10.3e-12, delta=0.01e-12)
                self.assertAlmostEqual(fitted, series, delta=0.5)
                self.assertAlmostEqual(share, series * 2 * math.pi * 3e6 * 10.3e-12, delta=1e-3)

    def test_output_that_rises_with_the_current_fails(self):
        freqs = log_grid(1e5, 1e7, 41)
        real, imag = miller(freqs, 10.3e-12, 0.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.integrator(freqs, real, [-value for value in imag], 1e6, 3e6)
        with self.assertRaises(model_fit.FitError):
            model_fit.integrator(freqs, real, imag, 20e6, 3e6)

    def test_response_file(self):
        freqs = log_grid(1e5, 1e7, 41)
        real, imag = miller(freqs, 9.36e-12, -800.0)
        capacitance, series, share = model_bench.miller_integrator(scratch_file(self, columns(freqs, real, imag)))
        self.assertAlmostEqual(capacitance, 9.36e-12, delta=0.01e-12)
        self.assertAlmostEqual(series, -800.0, delta=1.0)
        self.assertLess(share, 0)

    def test_garbled_or_missing_response_fails(self):
        for path in (os.path.join(CASES, "model_cint_garbled.dat"), os.path.join(CASES, "model_no_such_cint.dat")):
            with self.subTest(path=path), self.assertRaises((model_bench.BenchError, model_fit.FitError)):
                model_bench.miller_integrator(path)


def stage_sweep(low, high, gain=400.0):
    """vint of a stage swept from one limit to the other by the sensed difference, falling as it rises."""
    senses = [index * 1e-3 for index in range(-50, 51)]
    middle, half = (high + low) / 2, (high - low) / 2
    return senses, [middle - half * math.tanh(gain * sense) for sense in senses]


class SwingTest(unittest.TestCase):
    def test_limits_of_a_falling_or_rising_sweep(self):
        senses, vint = stage_sweep(0.023, 1.2)
        self.assertEqual(model_fit.swing_limits(senses, vint, 5e-3), (min(vint), max(vint)))
        low, high = model_fit.swing_limits(senses, vint[::-1], 5e-3)
        self.assertAlmostEqual(low, 0.023, delta=1e-4)
        self.assertAlmostEqual(high, 1.2, delta=1e-4)

    def test_stage_that_never_stops_fails(self):
        senses, vint = stage_sweep(0.023, 1.2, gain=20.0)
        with self.assertRaises(model_fit.FitError):
            model_fit.swing_limits(senses, vint, 5e-3)

    def test_stage_that_does_not_swing_or_broken_sweeps_fail(self):
        senses, vint = stage_sweep(0.600, 0.601)
        for args in ((senses, vint), (senses[:10], vint[:10]), (senses, vint[:-1]),
                     (senses, [float("nan")] * len(senses))):
            with self.subTest(count=len(args[0])), self.assertRaises(model_fit.FitError):
                model_fit.swing_limits(*args, 5e-3)


class PresetTest(unittest.TestCase):
    def test_preset_and_the_stage_step(self):
        with open(os.path.join(CASES, "model_range.log")) as handle:
            text = handle.read()
        preset, step = model_bench.preset_level(text, 0.361612)
        self.assertAlmostEqual(preset, 0.1003501)
        self.assertAlmostEqual(step, 0.361612 - 0.3550333)
        _, below = model_bench.preset_level(text, 0.350)
        self.assertAlmostEqual(below, 0.350 - 0.3550333)

    def test_start_step_takes_out_the_integrator(self):
        times = [index * 1e-9 for index in range(200)]
        enable = 20e-9
        # vint falls 30 mV over the start-up while a sensed -50 mV from en on raises it by gm / C each second
        gm_over_c = 17e-6 / 5e-12
        vint = [0.5 if t < enable else 0.47 + 0.03 * math.exp(-(t - enable) / 8e-9) + gm_over_c * 0.05 * (t - enable)
                for t in times]
        vout = [0.0 if t < enable else -0.05 for t in times]
        step = model_fit.start_step(times, vint, vout, enable, 60e-9, gm_over_c)
        self.assertAlmostEqual(step, -0.03 * (1 - math.exp(-60 / 8)), delta=0.2e-3)
        flipped = model_fit.start_step(times, [1.0 - v for v in vint], [-v for v in vout], enable, 60e-9, gm_over_c)
        self.assertAlmostEqual(flipped, 0.03 * (1 - math.exp(-60 / 8)), delta=0.2e-3)
        with self.assertRaises(model_fit.FitError):
            model_fit.start_step(times, vint, vout, enable, 200e-9, gm_over_c)

    def test_broken_or_missing_preset_fails(self):
        with open(os.path.join(CASES, "model_range.log")) as handle:
            text = handle.read()
        for bad, stage in ((text, 0.6), (text.replace("op preset_v", "op preset"), 0.36),
                           (text.replace("0.3550333", "nan"), 0.36)):
            with self.subTest(stage=stage), self.assertRaises(model_bench.BenchError):
                model_bench.preset_level(bad, stage)


class ReadTest(unittest.TestCase):
    def write(self, text):
        return scratch_file(self, text)

    def test_reads_pairs(self):
        path = self.write("0 1 0 2\n1 3 1 4\n2 5 2 6\n")
        xs, (first, second) = model_fit.read_columns(path, 2)
        self.assertEqual(xs, [0, 1, 2])
        self.assertEqual(second, [2, 4, 6])

    def test_garbled_and_missing_fail(self):
        for text in ("0 1 0\n1 2 1\n2 3 2\n", "0 1\n1 x\n2 3\n", "0 nan\n1 1\n2 2\n", "0 1\n"):
            with self.assertRaises(model_fit.FitError):
                model_fit.read_columns(self.write(text), 2 if text.count(" ") > 3 else 1)
        with self.assertRaises(model_fit.FitError):
            model_fit.read_columns("/nonexistent/zt.dat", 1)

    def test_echoed_values(self):
        text = "op tia_cm = 0.359948\nac gain_inn = 1.36\nop pd_v = nan\nop vref_v = 0.4 V\n"
        self.assertAlmostEqual(model_bench.echoed(text, "op", "tia_cm"), 0.359948)
        for name in ("pd_v", "vref_v", "amp_cm"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.echoed(text, "op", name)

    def test_model_decisions(self):
        path = self.write("1.575e-09 1 1\n3.575e-09 0 1\n5.575e-09 x x\n")
        self.assertEqual(model_bench.model_decisions(path), [(1.575e-9, 1), (3.575e-9, None), (5.575e-9, None)])
        with self.assertRaises(model_bench.BenchError):
            model_bench.model_decisions(self.write("1.575e-09 1\n"))
        with self.assertRaises(model_bench.BenchError):
            model_bench.model_decisions(self.write(""))


if __name__ == "__main__":
    unittest.main()
