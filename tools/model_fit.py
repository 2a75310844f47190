"""Fits that turn block simulations into the real-number model's parameters."""

import cmath
import math


class FitError(Exception):
    pass


def read_columns(path, pairs):
    """A wrdata file of `pairs` vectors as (x, [y1, y2, ...]) lists; every x column must agree."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    xs, ys = [], [[] for _ in range(pairs)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * pairs:
            raise FitError(f"{path}:{number}: expected {2 * pairs} numbers, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{line.strip()}'")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise FitError(f"{path}:{number}: not a finite number")
        xs.append(values[0])
        for index in range(pairs):
            ys[index].append(values[2 * index + 1])
    if len(xs) < 3:
        raise FitError(f"{path}: fewer than three points")
    return xs, ys


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise FitError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-1]


def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    count = len(xs)
    if count < 2:
        raise FitError("a line needs two points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("all points at one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def slope_at(xs, ys, x, half_width):
    """Slope of a line through the points within half_width of x."""
    near = [(a, b) for a, b in zip(xs, ys) if abs(a - x) <= half_width]
    if len(near) < 3:
        raise FitError(f"fewer than three points within {half_width:g} of {x:g}")
    return line_fit([a for a, _ in near], [b for _, b in near])[0]


def shelf_step(f0, q, share, tau, times):
    """Step response, settling to 1, of two poles behind a shelf, at each time after the step.

    The shelf passes 1 - share of the input at once and the rest through a pole of time constant tau.
    The response is the sum of the residues of four poles, so poles that coincide raise FitError.
    """
    w0 = 2 * math.pi * f0
    root = cmath.sqrt(complex(w0 * w0 / (4 * q * q) - w0 * w0))
    poles = [0.0, -w0 / (2 * q) + root, -w0 / (2 * q) - root, -1.0 / tau]
    residues = []
    for index, pole in enumerate(poles):
        denominator = 1.0
        for other_index, other in enumerate(poles):
            if other_index != index:
                denominator *= pole - other
        if abs(denominator) < 1e-9 * w0 ** 3:
            raise FitError("two poles of the step response coincide")
        residues.append(w0 * w0 / tau * (1 + (1 - share) * pole * tau) / denominator)
    return [sum((residue * cmath.exp(pole * t)).real for pole, residue in zip(poles, residues)) for t in times]


def fit_shelf_step(times, values, window):
    """Natural frequency, Q, share and time constant of the shelf_step() closest to a measured step.

    times are seconds after the step and values the response scaled to settle from 0 to 1. Only the
    points within window (start, stop) count. f0, Q and tau come from a grid refined five times, and
    for each of them the share from a linear least-squares fit, since the response is linear in it.
    """
    points = [(t, v) for t, v in zip(times, values) if window[0] <= t <= window[1]]
    if len(points) < 20:
        raise FitError("fewer than twenty points in the fitted window")
    if any(not math.isfinite(v) for _, v in points):
        raise FitError("the step response holds a number that is not finite")
    grid = [t for t, _ in points]
    measured = [v for _, v in points]

    def best_share(fast, slow):
        difference = [b - a for a, b in zip(fast, slow)]
        power = sum(d * d for d in difference)
        if power == 0:
            return None
        share = sum(d * (m - a) for d, m, a in zip(difference, measured, fast)) / power
        share = min(max(share, 0.0), 0.99)
        error = sum((m - a - share * d) ** 2 for m, a, d in zip(measured, fast, difference))
        return error, share

    best = None
    log_f_low, log_f_high = math.log(50e6), math.log(20e9)
    q_low, q_high = 0.2, 3.0
    log_tau_low, log_tau_high = math.log(0.1e-9), math.log(30e-9)
    steps = 12
    for _ in range(5):
        for i in range(steps + 1):
            f0 = math.exp(log_f_low + (log_f_high - log_f_low) * i / steps)
            for j in range(steps + 1):
                q = q_low + (q_high - q_low) * j / steps
                # the two poles alone, where the shelf's time constant plays no part
                try:
                    fast = shelf_step(f0, q, 0.0, 1e-9, grid)
                except FitError:
                    continue
                for k in range(steps + 1):
                    tau = math.exp(log_tau_low + (log_tau_high - log_tau_low) * k / steps)
                    try:
                        fit = best_share(fast, shelf_step(f0, q, 1.0, tau, grid))
                    except FitError:
                        continue
                    if fit is not None and (best is None or fit[0] < best[0]):
                        best = (fit[0], f0, q, fit[1], tau)
        if best is None:
            raise FitError("no step response on the grid")
        _, f0, q, _, tau = best
        log_f_span = (log_f_high - log_f_low) / 8
        q_span = (q_high - q_low) / 8
        log_tau_span = (log_tau_high - log_tau_low) / 8
        log_f_low, log_f_high = math.log(f0) - log_f_span, math.log(f0) + log_f_span
        q_low, q_high = max(0.05, q - q_span), q + q_span
        log_tau_low, log_tau_high = math.log(tau) - log_tau_span, math.log(tau) + log_tau_span
    return best[1], best[2], best[3], best[4]


def bandwidth(freqs, mags, reference):
    """Highest frequency where the magnitude falls through reference / sqrt(2)."""
    level = reference / math.sqrt(2)
    crossing = None
    for (f0, m0), (f1, m1) in zip(zip(freqs, mags), zip(freqs[1:], mags[1:])):
        if m0 >= level > m1:
            crossing = f0 + (f1 - f0) * (m0 - level) / (m0 - m1)
    if crossing is None:
        raise FitError("the magnitude never falls 3 dB")
    return crossing


def settle_time(times, values, start, band):
    """Time after start of the last exit from within band (a fraction) of the final value."""
    final = values[-1]
    if final == 0:
        raise FitError("final value is zero")
    last_outside = None
    for t, v in zip(times, values):
        if t >= start and abs(v / final - 1) > band:
            last_outside = t
    if last_outside is None:
        return 0.0
    if last_outside >= times[-1]:
        raise FitError("never settles within the run")
    return last_outside - start


def exponential_settling(times, values, start_value, final, low, high):
    """Start time and time constant of an exponential from start_value to final.

    Fits log|v - final| against t where the excess lies between low and high (fractions of the
    whole step), and extrapolates back to the time at which the excess was the whole step.
    """
    step = start_value - final
    if step == 0:
        raise FitError("no step to settle")
    xs, ys = [], []
    for t, v in zip(times, values):
        fraction = (v - final) / step
        if low <= fraction <= high:
            xs.append(t)
            ys.append(math.log(fraction))
    if len(xs) < 5:
        raise FitError("fewer than five points on the exponential")
    slope, intercept = line_fit(xs, ys)
    if slope >= 0:
        raise FitError("the excess does not decay")
    tau = -1.0 / slope
    return intercept * tau, tau


def decay_constant(times, values, start, stop):
    """Time constant of an exponential decay between start and stop, from a log-linear fit."""
    xs = [t for t, v in zip(times, values) if start <= t <= stop and v > 0]
    ys = [math.log(v) for t, v in zip(times, values) if start <= t <= stop and v > 0]
    if len(xs) < 5:
        raise FitError("fewer than five points in the decay window")
    slope, _ = line_fit(xs, ys)
    if slope >= 0:
        raise FitError("the value does not decay")
    return -1.0 / slope


def crossing_time(times, values, level, after, falling=True):
    """First time after `after` that the trace crosses level in the given direction."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 < after:
            continue
        if (falling and v0 > level >= v1) or (not falling and v0 < level <= v1):
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise FitError(f"no {'falling' if falling else 'rising'} crossing of {level:g} after {after:g}")


def mean_over(times, values, start, stop):
    """Time average of a sampled trace over [start, stop], trapezoidal."""
    total, span = 0.0, 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        total += (va + vb) / 2 * (b - a)
        span += b - a
    if span < 0.99 * (stop - start):
        raise FitError(f"the trace does not cover {start:g} to {stop:g}")
    return total / span


def triode(voltage, knee, span):
    """Share of its saturated current that a device keeps as its drain rises past knee."""
    if voltage <= knee:
        return 1.0
    return max(0.0, 1.0 - ((voltage - knee) / span) ** 2)


def gain_fit(points):
    """Least-squares slope through the origin of (x, y) points."""
    points = [(x, y) for x, y in points if math.isfinite(x) and math.isfinite(y)]
    if len(points) < 5:
        raise FitError("fewer than five points for a gain")
    power = sum(x * x for x, _ in points)
    if power <= 0:
        raise FitError("no spread in x for a gain")
    return sum(x * y for x, y in points) / power


def triode_fit(voltages, currents):
    """Knee and span of triode() that best match a current falling as its drain node rises."""
    peak = max(currents)
    if peak <= 0:
        raise FitError("no positive current")
    points = [(v, i / peak) for v, i in zip(voltages, currents) if i > 0.02 * peak]
    if len(points) < 5:
        raise FitError("fewer than five points with current")
    low, high = min(v for v, _ in points), max(v for v, _ in points)
    best = None
    knee_low, knee_high, span_low, span_high = low, high, 0.01, 2 * (high - low)
    for _ in range(4):
        for i in range(41):
            knee = knee_low + (knee_high - knee_low) * i / 40
            for j in range(41):
                span = span_low + (span_high - span_low) * j / 40
                error = sum((triode(v, knee, span) - share) ** 2 for v, share in points)
                if best is None or error < best[0]:
                    best = (error, knee, span)
        _, knee, span = best
        knee_step, span_step = (knee_high - knee_low) / 8, (span_high - span_low) / 8
        knee_low, knee_high = knee - knee_step, knee + knee_step
        span_low, span_high = max(0.005, span - span_step), span + span_step
    return best[1], best[2]


def saturation_limit(drives, outputs):
    """Limit L of L * tanh(x / L) closest to outputs against drives on one side of zero.

    Both lists hold magnitudes. The search runs from the largest output up, on a log grid refined three
    times, and a best limit at the top of the range means the outputs never bent away from the drives.
    """
    points = [(x, y) for x, y in zip(drives, outputs) if x > 0]
    if len(points) < 5:
        raise FitError("fewer than five points for a limit")
    low, high = max(y for _, y in points), 50 * max(x for x, _ in points)
    if low <= 0:
        raise FitError("no output to limit")

    def error(limit):
        return sum((y - limit * math.tanh(x / limit)) ** 2 for x, y in points)

    best = None
    log_low, log_high = math.log(low), math.log(high)
    for _ in range(4):
        for index in range(81):
            limit = math.exp(log_low + (log_high - log_low) * index / 80)
            value = error(limit)
            if best is None or value < best[0]:
                best = (value, limit)
        step = (log_high - log_low) / 40
        log_low, log_high = max(math.log(low), math.log(best[1]) - step), math.log(best[1]) + step
    if best[1] >= 0.5 * high:
        raise FitError("the output does not saturate within the sweep")
    return best[1]


def output_limits(currents, outputs, half_width):
    """Limits of the TIA's output above and below its zero-input level, from a dc sweep of its input.

    The drive is the small-signal slope within half_width of zero input times the current. Each side is
    fitted from zero out to its largest output, since past that the transfer may fold back. Returns the
    limit of the positive outputs first, whatever the sign of the slope.
    """
    if len(currents) != len(outputs) or len(currents) < 10:
        raise FitError("a sweep needs ten points, each with an output")
    if any(not math.isfinite(value) for value in list(currents) + list(outputs)):
        raise FitError("the sweep holds a number that is not finite")
    if not min(currents) < 0 < max(currents):
        raise FitError("the sweep does not cross zero input")
    slope = slope_at(currents, outputs, 0.0, half_width)
    if slope == 0:
        raise FitError("the output does not follow the input")
    offset = interpolate(currents, outputs, 0.0)
    points = [(slope * i, v - offset) for i, v in zip(currents, outputs)]

    limits = {}
    for sign in (1.0, -1.0):
        side = sorted((sign * x, sign * y) for x, y in points if sign * x > 0)
        if not side:
            raise FitError("the sweep has no points on one side")
        peak = max(range(len(side)), key=lambda index: side[index][1])
        limits[sign] = saturation_limit([x for x, _ in side[:peak + 1]], [y for _, y in side[:peak + 1]])
    return limits[1.0], limits[-1.0]


def rssi_ratio(rssi_a, correction_a, source_over_pd_v, gm1_output_a, settled_a):
    """Signal-strength current over the correction current at an operating point of the closed loop.

    correction_a is the magnitude that the replica of Gm2's pd-side device reads, and source_over_pd_v
    tells its direction, into pd only while the pair's source sits above pd. gm1_output_a is Gm1's
    output current there. Beyond settled_a the loop had not settled, or the operating point is a
    transient's end, and the ratio means nothing.
    """
    for value in (rssi_a, correction_a, source_over_pd_v, gm1_output_a):
        if not math.isfinite(value):
            raise FitError("an operating-point value is not finite")
    if abs(gm1_output_a) > settled_a:
        raise FitError(f"the loop has not settled: Gm1 still gives {gm1_output_a * 1e9:.1f} nA")
    if source_over_pd_v <= 0:
        raise FitError("Gm2's pd-side device draws current out of pd")
    if correction_a <= 0:
        raise FitError("the loop sources no correction current into pd")
    if rssi_a <= 0:
        raise FitError("rssi sources no current into its load")
    return rssi_a / correction_a


def second_pole(bandwidth_hz, first_pole_hz):
    """Pole that, with one at first_pole_hz, gives a -3 dB bandwidth of bandwidth_hz."""
    if not 0 < bandwidth_hz < first_pole_hz:
        raise FitError(f"a bandwidth of {bandwidth_hz:g} Hz needs a first pole above it, not {first_pole_hz:g} Hz")
    return bandwidth_hz / math.sqrt(2 / (1 + (bandwidth_hz / first_pole_hz) ** 2) - 1)


def steering(offset_v, tail_a, gm_s, centre_v):
    """Correction current of Gm2's pair at vint - vref = offset_v, half the tail at centre_v."""
    return 0.5 * tail_a * (1 + math.tanh(-2 * gm_s * (offset_v - centre_v) / tail_a))


def steering_fit(offsets, currents, tail_a, low_a, high_a):
    """Transconductance and centre of steering() closest to the currents that lie within low_a to high_a.

    The tail is held, so the fit spends its two numbers where the loop settles for weak and standard light.
    Both come from a grid refined five times around the best point.
    """
    points = [(v, i) for v, i in zip(offsets, currents) if low_a <= i <= high_a]
    if len(points) < 5:
        raise FitError("fewer than five points of the steering curve in the fitted range")
    if tail_a <= high_a:
        raise FitError(f"a tail of {tail_a * 1e6:.1f} uA cannot steer {high_a * 1e6:.1f} uA")
    if any(not math.isfinite(value) for point in points for value in point):
        raise FitError("the steering curve holds a number that is not finite")
    span = max(v for v, _ in points) - min(v for v, _ in points)
    if span <= 0:
        raise FitError("the steering curve's points lie at one voltage")
    gm_low, gm_high = 0.1 * tail_a / span, 10 * tail_a / span
    centre_low, centre_high = min(v for v, _ in points) - span, max(v for v, _ in points) + span
    best = None
    for _ in range(5):
        for index in range(41):
            gm = gm_low * (gm_high / gm_low) ** (index / 40)
            for step in range(41):
                centre = centre_low + (centre_high - centre_low) * step / 40
                error = sum((steering(v, tail_a, gm, centre) - i) ** 2 for v, i in points)
                if best is None or error < best[0]:
                    best = (error, gm, centre)
        _, gm, centre = best
        ratio = (gm_high / gm_low) ** (1 / 8)
        centre_step = (centre_high - centre_low) / 8
        gm_low, gm_high = gm / ratio, gm * ratio
        centre_low, centre_high = centre - centre_step, centre + centre_step
    return best[1], best[2]


def level_crossing(xs, ys, level):
    """x at which a trace passes down through level, which it must pass exactly once.

    Wiggles of the trace away from level, such as leakage far below it, do not count.
    """
    crossings = [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:]))
                 if (y0 - level) * (y1 - level) < 0 or (y1 == level and y0 != level)]
    if len(crossings) != 1:
        raise FitError(f"the trace passes {level:g} {len(crossings)} times, not once")
    x0, y0, x1, y1 = crossings[0]
    if y1 > y0:
        raise FitError(f"the trace rises through {level:g}")
    return x0 + (x1 - x0) * (y0 - level) / (y0 - y1)


def steering_errors(offsets, currents, tail_a, gm_s, centre_v, levels_a):
    """steering() less the measured current, at the offset where the measurement gives each level."""
    errors = {}
    for level in levels_a:
        offset = level_crossing(offsets, currents, level)
        errors[level] = steering(offset, tail_a, gm_s, centre_v) - level
    return errors


def swing_limits(drives, outputs, flat):
    """Lowest and highest output of a stage swept from one limit to the other, each end within flat of its
    neighbours over the outer tenth of the sweep, so that the stage has stopped there."""
    if len(drives) != len(outputs) or len(drives) < 20:
        raise FitError("a swing needs twenty points, each with an output")
    if any(not math.isfinite(value) for value in list(drives) + list(outputs)):
        raise FitError("the swing holds a number that is not finite")
    edge = max(2, len(outputs) // 10)
    for end in (outputs[:edge], outputs[-edge:]):
        if max(end) - min(end) > flat:
            raise FitError(f"the output still moves {1e3 * (max(end) - min(end)):.1f} mV at an end of the sweep")
    low, high = min(outputs), max(outputs)
    if high - low <= 10 * flat:
        raise FitError("the output does not swing")
    return low, high


def integrator(freqs, z_real, z_imag, capacitance_hz, series_hz):
    """Capacitance of an integrator's output against its input current, and its series part.

    z is the output voltage over the current into the summing node, -1 / (j w C) - R for a Miller integrator
    with a series resistance R. C comes from the imaginary part at capacitance_hz. The series part and its
    share of the reactance are read at series_hz.
    """
    for value in list(freqs) + list(z_real) + list(z_imag):
        if not math.isfinite(value):
            raise FitError("the integrator's response holds a number that is not finite")
    reactance = interpolate(freqs, z_imag, capacitance_hz)
    if reactance <= 0:
        raise FitError("the output does not fall as current flows into the summing node")
    capacitance = 1 / (2 * math.pi * capacitance_hz * reactance)
    series = -interpolate(freqs, z_real, series_hz)
    share = series / interpolate(freqs, z_imag, series_hz)
    return capacitance, series, share


def start_step(times, vint, vout, enable, settled, gm_over_c):
    """vint's move from before enable to settled after it, less the integrator's own share.

    The integrator moves vint by -gm_over_c times the integral of vout, which the model adds by itself,
    so that share is taken out and the rest is the step that the start-up leaves.
    """
    before = interpolate(times, vint, enable - 1e-9)
    after = interpolate(times, vint, enable + settled)
    integral = mean_over(times, vout, enable, enable + settled) * settled
    return after - before + gm_over_c * integral
