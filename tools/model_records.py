#!/usr/bin/env python3
"""Long records on the real-number model at each corner, from the block simulations of `make model-records`."""

import argparse
import concurrent.futures
import glob
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import link_check  # noqa: E402
import model_fit  # noqa: E402
import prbs7  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

START_NS = 20.0
FAST_ON_NS = 80.0
FAST_OFF_NS = 180.0
BIT_NS = 2.0
CLOCK_NS = 1.575
TRACE_STEP_S = 20e-12

# fall of fast, judged as the link bench judges it
PHASE_STOP_NS = 520.0
PHASE_TRACE_FROM_NS = 400.0
ERROR_FROM_NS = 440.0
ERROR_TO_NS = 520.0
LIGHT_MEAN_UA = 100.0 * 64 / 127
BUDGET_UA = 10.0
PHASE_BITS = 2 * prbs7.PERIOD

# long record
RECORD_PHASE = 0
RECORD_PERIODS = 80
RECORD_TRACE_FROM_NS = 1000.0
EYE_STEPS = 100
LATENCIES = range(0, 8)

# signal strength over 5 us of light, the replica a tenth of the correction current
RSSI_STOP_NS = START_NS + 5000.0
RSSI_SCALE = 10.0
RSSI_BAND = 0.10
RSSI_STEP_S = 1e-9
RSSI_READ_US = (0.3, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0)
RSSI_FINAL_NS = BIT_NS * prbs7.PERIOD

# model against transistors with a burst above the specification's peak, at tt
BURST_PEAK_UA = 200.0
WAKE_BUDGET_PCT = 15.0
BURST_FIGURES = ("peak_ua", "wake_transistor_ns", "wake_model_ns", "wake_error_pct", "icor_fall_ua",
                 "icor_fall_model_ua", "zt_limit_high_mv", "zt_limit_low_mv")

# weak burst, each phase run to the end of the weak bench's run and judged as the link bench judges it
WEAK_PEAK_UA = 20.0
WEAK_STOP_NS = 360.0
WEAK_MEAN_UA = WEAK_PEAK_UA * 64 / 127
WEAK_BITS = math.ceil((WEAK_STOP_NS - START_NS) / BIT_NS) + 8
WEAK_FIGURES = ("peak_ua", "phase", "wake_transistor_ns", "wake_model_ns", "wake_error_pct", "icor_fall_ua",
                "icor_fall_model_ua")

# fitted parameters that the report lists for each corner, with their scale and unit
REPORTED_PARAMS = (("RssiRatio", 1.0, "", "{:.5f}"), ("ZtLimitHighV", 1e3, "mV", "{:.1f}"),
                   ("ZtLimitLowV", 1e3, "mV", "{:.1f}"), ("ZtOhm", 1.0, "ohm", "{:.0f}"),
                   ("SensePoleHz", 1e-6, "MHz", "{:.2f}"), ("NormalPoleHz", 1e-6, "MHz", "{:.2f}"),
                   ("CintF", 1e12, "pF", "{:.2f}"), ("CintSeriesOhm", 1.0, "ohm", "{:.0f}"),
                   ("PresetV", 1e3, "mV", "{:.1f}"), ("StartStepV", 1e3, "mV", "{:.1f}"),
                   ("Gm2OffsetV", 1e3, "mV", "{:.1f}"), ("VintLowV", 1e3, "mV", "{:.0f}"),
                   ("VintHighV", 1e3, "mV", "{:.0f}"))

# the blocks that the records simulate, as corners/records.toml lists them
RECEIVER_CELLS = ("tia_core", "tia_feedback", "offset_loop", "bias", "post_amp", "injector", "rssi")

# Icarus runs that share the machine
WORKERS = 2


class RecordError(Exception):
    pass


# Measurements

def window_error(times, values, start, stop, target):
    """|time average of values over [start, stop] - target|."""
    try:
        return abs(model_fit.mean_over(times, values, start, stop) - target)
    except model_fit.FitError as error:
        raise RecordError(str(error))


def worst_phase(errors):
    """Phase with the largest error, the lowest such phase on a tie, and its error."""
    if not errors:
        raise RecordError("no phases to judge")
    for phase, error in errors.items():
        if not math.isfinite(error):
            raise RecordError(f"phase {phase}: error is not a number")
    phase = min(errors, key=lambda key: (-errors[key], key))
    return phase, errors[phase]


def latest_wake(wakes):
    """Phase whose wake-up comes last, a phase that never wakes counting as the latest, the lowest such
    phase on a tie, and its wake-up (None for never)."""
    if not wakes:
        raise RecordError("no phases to judge")
    for phase, wake in wakes.items():
        if wake is not None and not math.isfinite(wake):
            raise RecordError(f"phase {phase}: wake-up is not a number")
    phase = min(wakes, key=lambda key: (-(math.inf if wakes[key] is None else wakes[key]), key))
    return phase, wakes[phase]


def fall_mean(first_s, icors, fall_s):
    """Mean correction current over the last bit before the fall of fast, from a model trace."""
    times = [first_s + index * TRACE_STEP_S for index in range(len(icors))]
    try:
        return model_fit.mean_over(times, icors, fall_s - BIT_NS * 1e-9, fall_s)
    except model_fit.FitError as error:
        raise RecordError(str(error))


def best_latency(openings):
    """Latency whose eye is the most open at the sampling instant, the smallest on a tie."""
    if not openings:
        raise RecordError("no latencies to compare")
    return min(openings, key=lambda key: (-openings[key], key))


def sample(first_s, step_s, values, time_s):
    """A uniformly stepped trace, linearly interpolated at time_s."""
    position = (time_s - first_s) / step_s
    index = math.floor(position)
    if index < 0 or index + 1 >= len(values):
        raise RecordError(f"the trace does not cover {time_s * 1e9:.3f} ns")
    fraction = position - index
    return values[index] + (values[index + 1] - values[index]) * fraction


def inner_opening(samples):
    """Lowest '1' minus highest '0' of (bit, value) samples."""
    ones = [value for bit, value in samples if bit == 1]
    zeros = [value for bit, value in samples if bit == 0]
    if not ones or not zeros:
        raise RecordError("an eye needs both ones and zeros")
    return min(ones) - max(zeros)


def eye_openings(first_s, step_s, values, edges_s, labels, offsets_s):
    """Inner opening at each offset from the edges, every edge labelled with the bit it should slice."""
    if len(edges_s) != len(labels):
        raise RecordError("every edge needs one label")
    return [inner_opening([(label, sample(first_s, step_s, values, edge + offset))
                           for edge, label in zip(edges_s, labels)]) for offset in offsets_s]


def horizontal_opening(offsets_s, openings):
    """Width of the longest run of positive openings, its ends interpolated to the zero crossings."""
    if len(offsets_s) != len(openings) or len(offsets_s) < 2:
        raise RecordError("openings and offsets must pair up, two at least")
    widest = 0.0
    index = 0
    while index < len(openings):
        if openings[index] <= 0:
            index += 1
            continue
        first = index
        while index < len(openings) and openings[index] > 0:
            index += 1
        last = index - 1
        if first == 0 or last == len(openings) - 1:
            raise RecordError("the eye is open at the end of the scan")

        def crossing(inside, outside):
            a, b = openings[inside], openings[outside]
            return offsets_s[inside] + (offsets_s[outside] - offsets_s[inside]) * a / (a - b)

        widest = max(widest, crossing(last, last + 1) - crossing(first, first - 1))
    return widest


def fall_current(text):
    """The model bench's correction current at the fall of fast, in uA."""
    found = re.findall(r"^icor_fast_fall_ua = (\S+)$", text, re.M)
    if len(found) != 1:
        raise RecordError("the model printed no single icor_fast_fall_ua line")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"icor_fast_fall_ua is not a number: '{found[0]}'")
    if not math.isfinite(value):
        raise RecordError("icor_fast_fall_ua is not finite")
    return value


def read_trace(path, step_s=TRACE_STEP_S):
    """First time, out_v and correction current of a model trace stepped by step_s.

    The bench prints times with six digits, which rounds them to 100 ps past 10 us, so each time is
    rebuilt from its row and the printed one only has to agree within its rounding.
    """
    outs, icors = [], []
    first = None
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 3:
                    raise RecordError(f"{path}:{number}: expected three numbers")
                try:
                    printed, out, icor = (float(field) for field in fields)
                except ValueError:
                    raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'")
                if not all(math.isfinite(value) for value in (printed, out, icor)):
                    raise RecordError(f"{path}:{number}: not a finite number")
                if first is None:
                    first = printed
                rebuilt = first + (number - 1) * step_s
                rounding = 0.5 * 10 ** (math.floor(math.log10(abs(rebuilt))) - 5) if rebuilt else 0.0
                if abs(printed - rebuilt) > rounding + 1e-15:
                    raise RecordError(f"{path}:{number}: time {printed:g} s is off the {step_s * 1e12:g} ps grid")
                outs.append(out)
                icors.append(icor)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if len(outs) < 3:
        raise RecordError(f"{path}: no trace")
    return first, outs, icors


def labelled_edges(pattern, first_s, count, latency):
    """Rising clock edges inside a trace and the pattern bit each should slice."""
    edges, labels = [], []
    last_s = first_s + (count - 1) * TRACE_STEP_S
    edge_ns = CLOCK_NS + BIT_NS * math.ceil((first_s * 1e9 - CLOCK_NS) / BIT_NS)
    while edge_ns * 1e-9 < last_s:
        index = math.floor((edge_ns - START_NS) / BIT_NS) - latency
        edge = edge_ns * 1e-9
        # a bit's margin on both sides for the scan of offsets
        if edge - BIT_NS * 1e-9 > first_s and edge + BIT_NS * 1e-9 < last_s and 0 <= index < len(pattern):
            edges.append(edge)
            labels.append(pattern[index])
        edge_ns += BIT_NS
    return edges, labels


def eye(pattern, first_s, outs):
    """Latency, offsets, openings and labelled edges of a long record's out_v."""
    offsets = [BIT_NS * 1e-9 * step / EYE_STEPS for step in range(-EYE_STEPS, EYE_STEPS + 1)]
    at_edge = {}
    for latency in LATENCIES:
        edges, labels = labelled_edges(pattern, first_s, len(outs), latency)
        at_edge[latency] = eye_openings(first_s, TRACE_STEP_S, outs, edges, labels, [0.0])[0]
    latency = best_latency(at_edge)
    edges, labels = labelled_edges(pattern, first_s, len(outs), latency)
    openings = eye_openings(first_s, TRACE_STEP_S, outs, edges, labels, offsets)
    return latency, offsets, openings, edges, labels


def read_rssi_trace(path, step_s=RSSI_STEP_S):
    """Times and rssi currents of the model bench's signal-strength trace, one row every step_s."""
    times, currents = [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 2:
                    raise RecordError(f"{path}:{number}: expected two numbers")
                try:
                    time_s, current = (float(field) for field in fields)
                except ValueError:
                    raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'")
                if not (math.isfinite(time_s) and math.isfinite(current)):
                    raise RecordError(f"{path}:{number}: not a finite number")
                if times and abs(time_s - times[-1] - step_s) > 0.01 * step_s:
                    raise RecordError(f"{path}:{number}: time {time_s:g} s is off the {step_s * 1e9:g} ns grid")
                times.append(time_s)
                currents.append(current)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if len(times) < 3:
        raise RecordError(f"{path}: no trace")
    return times, currents


def settling_time(times, values, start, target, band):
    """Time after start from which values stay within band (a fraction) of target.

    It is the first sample after the last one outside the band, or the first sample from start when
    none is outside, so a trace that ends outside has not settled.
    """
    if target == 0:
        raise RecordError("the target is zero")
    after = [index for index, t in enumerate(times) if t >= start]
    if not after:
        raise RecordError(f"the trace ends before {start * 1e9:g} ns")
    outside = [index for index in after if abs(values[index] / target - 1) > band]
    if not outside:
        return times[after[0]] - start
    if outside[-1] == len(times) - 1:
        raise RecordError(f"not within {band * 100:g}% of {target:g} by the end of the trace")
    return times[outside[-1] + 1] - start


def moving_mean(times, values, span):
    """Mean of a trace over the span before each sample, from the first sample a whole span in."""
    if len(times) < 2 or times[-1] - times[0] < span:
        raise RecordError(f"the trace is shorter than {span * 1e9:g} ns")
    area = [0.0]
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        area.append(area[-1] + (v0 + v1) / 2 * (t1 - t0))
    out_times, means = [], []
    first = 0
    for index, t in enumerate(times):
        if t - times[0] < span - 1e-15:
            continue
        while times[first + 1] <= t - span + 1e-15:
            first += 1
        # the window's start falls between two samples, so the part before it is taken out by interpolation
        start = t - span
        fraction = (start - times[first]) / (times[first + 1] - times[first])
        at_start = values[first] + (values[first + 1] - values[first]) * fraction
        before = (values[first] + at_start) / 2 * (start - times[first])
        out_times.append(t)
        means.append((area[index] - area[first] - before) / span)
    return out_times, means


def rssi_readings(times, currents, pattern_mean_ua, read_us=RSSI_READ_US):
    """Signal-strength figures of one trace: its settling, and at each of read_us after en the reading
    and its mean over the PRBS7 period up to then. The last period's mean gives the final error, and
    its spread the ripple."""
    readings = [RSSI_SCALE * current for current in currents]
    enable = START_NS * 1e-9
    period = RSSI_FINAL_NS * 1e-9
    samples = []
    try:
        for at in read_us:
            end = enable + at * 1e-6
            samples.append((at, model_fit.interpolate(times, readings, end),
                            model_fit.mean_over(times, readings, end - period, end)))
    except model_fit.FitError as error:
        raise RecordError(str(error))
    end = enable + read_us[-1] * 1e-6
    last = [value for t, value in zip(times, readings) if end - period <= t <= end]
    final = samples[-1][2]
    mean_times, means = moving_mean(times, readings, period)
    return {"settle_ns": 1e9 * settling_time(times, readings, enable, pattern_mean_ua, RSSI_BAND),
            "mean_settle_ns": 1e9 * settling_time(mean_times, means, enable, pattern_mean_ua, RSSI_BAND),
            "final_ua": final, "error_ua": final - pattern_mean_ua, "error_pct": 100 * (final / pattern_mean_ua - 1),
            "ripple_ua": max(last) - min(last), "samples": samples}


def read_params(path):
    """Name and value of every defparam line of a model_params.svh."""
    params = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("//"):
            continue
        found = re.fullmatch(r"defparam dut\.(\w+) = (\S+);", line.strip())
        if not found:
            raise RecordError(f"{path}:{number}: not a defparam line")
        try:
            value = float(found.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: not a finite number")
        params[found.group(1)] = value
    if not params:
        raise RecordError(f"{path}: no parameters")
    return params


def printed(text, name):
    """The one value of name in signoff's line of a bench's figures."""
    found = re.findall(rf"[:,] {name}=([^,\s]+)(?=,|$)", text, re.M)
    if len(found) != 1:
        raise RecordError(f"no single {name} among the figures")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{name} is not a number: '{found[0]}'")
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    return value


def burst_figures(text):
    """The figures of the model bench's run with a burst of BURST_PEAK_UA."""
    figures = {name: printed(text, name) for name in BURST_FIGURES}
    if figures["peak_ua"] != BURST_PEAK_UA:
        raise RecordError(f"the burst peaked at {figures['peak_ua']:g} uA, not {BURST_PEAK_UA:g}")
    return figures


def burst_record(log):
    """Model against transistors at tt for a burst of BURST_PEAK_UA, from the run of the model bench."""
    run_folder(log, "wake.dat")
    return {"figures": burst_figures(read_log(log)), "commit": run_commit(log), "schematics": run_schematics(log)}


def weak_figures(text):
    """The figures of the model bench's run on the weak burst."""
    figures = {name: printed(text, name) for name in WEAK_FIGURES}
    if figures["peak_ua"] != WEAK_PEAK_UA:
        raise RecordError(f"the weak burst peaked at {figures['peak_ua']:g} uA, not {WEAK_PEAK_UA:g}")
    if figures["phase"] != int(figures["phase"]) or not 0 <= figures["phase"] < prbs7.PERIOD:
        raise RecordError(f"{figures['phase']:g} is no PRBS7 phase")
    figures["phase"] = int(figures["phase"])
    return figures


def weak_record(log):
    """Model against transistors on the weak burst at one corner, from the run of the model bench."""
    run_folder(log, "weak.dat")
    return {"figures": weak_figures(read_log(log)), "commit": run_commit(log), "schematics": run_schematics(log)}


def read_pattern(path):
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if not lines or any(line not in ("0", "1") for line in lines):
        raise RecordError(f"{path}: not one bit a line")
    return [int(line) for line in lines]


# Model runs

def rotated(phase, count):
    bits = prbs7.rotate(prbs7.prbs7(), phase)
    return [bits[index % prbs7.PERIOD] for index in range(count)]


def compile_model(params_folder, folder):
    image = os.path.abspath(os.path.join(folder, "receiver_model_tb.vvp"))
    command = ["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", params_folder, "-o", image,
               os.path.join(ROOT, "model", "receiver_model_tb.sv"), os.path.join(ROOT, "model", "receiver_model.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"model compile failed: {result.stderr.strip()}")
    return image


def run_model(image, folder, name, pattern, stop_ns, trace_from_ns, rssi=False, peak_ua=100.0):
    """One model run; its pattern, decisions and traces go to files named after the run."""
    folder = os.path.abspath(folder)
    kinds = ("pattern", "decisions", "trace") + (("rssi",) if rssi else ())
    files = {kind: os.path.join(folder, f"{name}_{kind}.txt") for kind in kinds}
    with open(files["pattern"], "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in pattern))
    command = ["vvp", "-n", image, f"+pattern={files['pattern']}", f"+start_ns={START_NS}", f"+stop_ns={stop_ns}",
               f"+fast_on_ns={FAST_ON_NS}", f"+fast_off_ns={FAST_OFF_NS}", f"+decisions={files['decisions']}",
               f"+trace={files['trace']}", f"+trace_from_ns={trace_from_ns}", f"+peak_ua={peak_ua}"]
    if rssi:
        command.append(f"+rssi_trace={files['rssi']}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RecordError(f"model run {name} failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout, files


def phase_run(image, folder, phase):
    """Correction current at the fall of fast and its error once the fast tail has faded."""
    output, files = run_model(image, folder, f"phase{phase:03d}", rotated(phase, PHASE_BITS), PHASE_STOP_NS,
                              PHASE_TRACE_FROM_NS)
    first, _outs, icors = read_trace(files["trace"])
    times = [first + index * TRACE_STEP_S for index in range(len(icors))]
    error = window_error(times, icors, ERROR_FROM_NS * 1e-9, ERROR_TO_NS * 1e-9, LIGHT_MEAN_UA)
    for path in files.values():
        os.remove(path)
    return fall_current(output), error


def phase_sweep(image, folder):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {phase: pool.submit(phase_run, image, folder, phase) for phase in range(prbs7.PERIOD)}
        return {phase: future.result() for phase, future in futures.items()}


def weak_run(image, folder, phase):
    """Wake-up of the weak burst at one phase, and the correction current over the last bit of fast."""
    pattern = rotated(phase, WEAK_BITS)
    _output, files = run_model(image, folder, f"weak{phase:03d}", pattern, WEAK_STOP_NS, FAST_OFF_NS - BIT_NS,
                               peak_ua=WEAK_PEAK_UA)
    try:
        decisions = model_bench.model_decisions(files["decisions"])
    except model_bench.BenchError as error:
        raise RecordError(str(error))
    try:
        _latency, wake_ns, _errors, _checked = link_check.judge(decisions, pattern, START_NS, BIT_NS)
    except link_check.LinkError as error:
        raise RecordError(f"weak phase {phase}: {error}")
    first, _outs, icors = read_trace(files["trace"])
    fall = fall_mean(first, icors, FAST_OFF_NS * 1e-9)
    for path in files.values():
        os.remove(path)
    return {"wake_ns": wake_ns, "fall_ua": fall, "fall_error_ua": fall - WEAK_MEAN_UA}


def weak_sweep(image, folder):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {phase: pool.submit(weak_run, image, folder, phase) for phase in range(prbs7.PERIOD)}
        return {phase: future.result() for phase, future in futures.items()}


def long_record(image, folder):
    """Bit errors from the wake-up deadline on, and the eye of out_v, over a long PRBS7 record."""
    pattern = rotated(RECORD_PHASE, RECORD_PERIODS * prbs7.PERIOD)
    stop_ns = START_NS + len(pattern) * BIT_NS
    _output, files = run_model(image, folder, "record", pattern, stop_ns, RECORD_TRACE_FROM_NS)
    try:
        decisions = model_bench.model_decisions(files["decisions"])
    except model_bench.BenchError as error:
        raise RecordError(str(error))
    try:
        decision_latency, _wake, errors, checked = link_check.judge(decisions, pattern, START_NS, BIT_NS)
    except link_check.LinkError as error:
        raise RecordError(str(error))
    first, outs, _icors = read_trace(files["trace"])
    latency, offsets, openings, edges, _labels = eye(pattern, first, outs)
    return {"bits": len(pattern), "errors": errors, "checked": checked, "decision_latency": decision_latency,
            "latency": latency, "vertical_mv": 1e3 * openings[offsets.index(0.0)],
            "horizontal_ps": 1e12 * horizontal_opening(offsets, openings),
            "widest_mv": 1e3 * max(openings), "widest_ps": 1e12 * offsets[openings.index(max(openings))],
            "eyes": len(edges)}


def rssi_record(image, folder, phase):
    """The signal-strength reading over RSSI_STOP_NS of PRBS7 at one phase."""
    pattern = rotated(phase, math.ceil((RSSI_STOP_NS - START_NS) / BIT_NS))
    # a few samples past the last reading, which the trace must cover
    _output, files = run_model(image, folder, "rssi", pattern, RSSI_STOP_NS + 5.0, -1, rssi=True)
    times, currents = read_rssi_trace(files["rssi"])
    record = rssi_readings(times, currents, LIGHT_MEAN_UA)
    record["phase"] = phase
    return record


def read_log(log):
    try:
        with open(log) as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error}")


def run_folder(log, name="model_params.svh"):
    """The folder holding `name` in the run of a finished `signoff sim` whose output make kept in log."""
    text = read_log(log)
    status = re.findall(r"^exit = (-?\d+)", text, re.M)
    if len(status) != 1:
        raise RecordError(f"{log}: no exit line, so the run did not finish")
    if status[0] != "0":
        raise RecordError(f"{log}: the run ended with exit {status[0]}")
    found = glob.glob(os.path.join(log[:-len(".log")], "**", name), recursive=True)
    if len(found) != 1:
        raise RecordError(f"{log}: expected one {name} in its run folder, found {len(found)}")
    return os.path.dirname(found[0])


def run_commit(log):
    """The commit that make wrote at the head of a run's log."""
    text = read_log(log)
    found = re.findall(r"^commit = ([0-9a-f]{4,40}(?:-dirty)?)$", text, re.M)
    if len(found) != 1:
        raise RecordError(f"{log}: no single commit line")
    return found[0]


def run_schematics(log):
    """The cells that a run simulated from their schematics, from signoff's closing note.

    signoff names five cells and counts the rest ("and 2 more"), which is only readable when the count
    covers every other block of the receiver.
    """
    text = read_log(log)
    found = re.findall(r"^Not a sign-off\. (?:Schematic of (.+?)|Configured netlists); runs in ", text, re.M)
    if len(found) != 1:
        raise RecordError(f"{log}: no single line says which netlists were simulated")
    if not found[0]:
        return set()
    more = re.fullmatch(r"(.+) and (\d+) more", found[0])
    if not more:
        return set(found[0].split(", "))
    named = set(more.group(1).split(", "))
    if not named <= set(RECEIVER_CELLS) or len(named) + int(more.group(2)) != len(RECEIVER_CELLS):
        raise RecordError(f"{log}: cannot tell which cells '{found[0]}' names")
    return set(RECEIVER_CELLS)


def views(schematics):
    """How the blocks were simulated, for the report's opening."""
    if not schematics:
        return "every block extracted from its layout"
    if schematics == set(RECEIVER_CELLS):
        return "every block from its schematic"
    return f"{', '.join(sorted(schematics))} from their schematics and every other block extracted from its layout"


def commit_text(commit):
    """A commit as git describe --dirty gives it, in words."""
    if commit.endswith("-dirty"):
        return f"{commit[:-len('-dirty')]} with uncommitted changes"
    return commit


def commits(by_corner):
    """The commit of every corner's run, named once where they agree."""
    if not by_corner:
        raise RecordError("no run to name a commit for")
    if len(set(by_corner.values())) == 1:
        return f"commit {commit_text(next(iter(by_corner.values())))}"
    return "commits " + ", ".join(f"{commit_text(commit)} ({corner})" for corner, commit in by_corner.items())


def corner_name(log):
    return re.sub(r"^(params|weak)_", "", os.path.basename(log)[:-len(".log")])


def model_folder(log, work):
    return os.path.join(work, corner_name(log))


def corner_records(log, work):
    """Both records at one corner, with the wall time of each."""
    commit = run_commit(log)
    schematics = run_schematics(log)
    source = run_folder(log)
    folder = model_folder(log, work)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    image = compile_model(source, folder)
    start = time.monotonic()
    sweep = phase_sweep(image, folder)
    sweep_s = time.monotonic() - start
    start = time.monotonic()
    record = long_record(image, folder)
    record_s = time.monotonic() - start
    start = time.monotonic()
    weak = weak_sweep(image, folder)
    weak_s = time.monotonic() - start
    phase, _error = worst_phase({key: value[1] for key, value in sweep.items()})
    rssi = rssi_record(image, folder, phase)
    params = read_params(os.path.join(source, "model_params.svh"))
    return {"sweep": sweep, "record": record, "sweep_s": sweep_s, "record_s": record_s, "commit": commit,
            "schematics": schematics, "rssi": rssi, "params": params, "weak": weak, "weak_s": weak_s}


# Report

def link_phase():
    return prbs7.worst_phase(prbs7.prbs7(), BIT_NS, FAST_OFF_NS - START_NS, 50.0)


def wake_text(wake_ns):
    return "none" if wake_ns is None else f"{wake_ns:.1f}"


def weak_phase_text(sweep):
    phase, wake = latest_wake({key: run["wake_ns"] for key, run in sweep.items()})
    return f"{phase}, {'without a wake-up' if wake is None else f'at {wake:.1f} ns'}"


def weak_summary(results):
    out = ["## Weak burst on the model", "",
           "| corner | latest wake-up (phase) | its wake-up after en (ns) | limit (ns) | verdict | "
           "earliest wake-up (ns) | correction error at the fall of fast, least to most (uA) |",
           "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        if "failure" in result:
            out.append(f"| {corner} | FAILED | | {link_check.DEADLINE_NS:g} | | | |")
            continue
        weak = result["weak"]
        phase, wake = latest_wake({key: run["wake_ns"] for key, run in weak.items()})
        verdict = "met" if wake is not None and wake <= link_check.DEADLINE_NS else "MISSED"
        woken = [run["wake_ns"] for run in weak.values() if run["wake_ns"] is not None]
        earliest = min(woken) if woken else None
        errors = [run["fall_error_ua"] for run in weak.values()]
        out.append(f"| {corner} | {phase} | {wake_text(wake)} | {link_check.DEADLINE_NS:g} | {verdict} | "
                   f"{wake_text(earliest)} | {min(errors):+.2f} to {max(errors):+.2f} |")
    out += ["",
            f"The weak burst is PRBS7 of 0 to {WEAK_PEAK_UA:g} uA with the link bench's timing. Each of the 127 "
            f"phases ran to {WEAK_STOP_NS:g} ns, and its wake-up is the first of 16 correctly sliced bits, judged as "
            f"tools/link_check.py judges the link bench, with the latency fixed by the bits from "
            f"{link_check.DEADLINE_NS:g} ns after en on. A phase without a wake-up counts as the latest, and of "
            "equal wake-ups the lowest phase is named. The correction error is the mean correction current over "
            f"the last bit before the fall of fast less the burst's mean of {WEAK_MEAN_UA:.2f} uA.", ""]
    return out


def weak_comparison(weak_runs):
    out = ["## Weak burst against the transistors", ""]
    ran = {corner: run["commit"] for corner, run in weak_runs.items() if "commit" in run}
    schematics = set().union(*(run.get("schematics", set()) for run in weak_runs.values()))
    if ran:
        out += [f"From `signoff sim corners/records.toml model_weak` on {commits(ran)}, with {views(schematics)}. "
                "The transistors (benches/model/weak.sp) and the model wake from power-down on the weak burst at "
                "one phase and are judged by the model_wakeup row's rule, with the latency fixed by the bits from "
                f"{link_check.DEADLINE_NS:g} ns after en on.", ""]
    out += ["| corner | phase | transistors' wake-up (ns) | model's wake-up (ns) | difference (%) | verdict | "
            "transistors' correction at the fall (uA) | model's (uA) |",
            "|---|---|---|---|---|---|---|---|"]
    for corner, run in weak_runs.items():
        if "failure" in run:
            out.append(f"| {corner} | FAILED: {run['failure']} | | | | | | |")
            continue
        figures = run["figures"]
        verdict = "met" if figures["wake_error_pct"] <= WAKE_BUDGET_PCT else "MISSED"
        out.append(f"| {corner} | {figures['phase']} | {figures['wake_transistor_ns']:.3f} | "
                   f"{figures['wake_model_ns']:.3f} | {figures['wake_error_pct']:.2f} | {verdict} | "
                   f"{figures['icor_fall_ua']:.2f} | {figures['icor_fall_model_ua']:.2f} |")
    out += ["", f"The difference is held to the {WAKE_BUDGET_PCT:g}% of the model_wakeup row. The correction "
            "current is the mean over the last bit before the fall of fast.", ""]
    return out


def rssi_summary(results):
    out = ["## Signal strength", "",
           f"| corner | phase | reading within {RSSI_BAND * 100:g}% (ns after en) | period mean within "
           f"{RSSI_BAND * 100:g}% (ns after en) | {RSSI_SCALE:g} x rssi over the last period (uA) | error (uA) | "
           "error (%) | ripple over the last period (uA p-p) |",
           "|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        if "failure" in result:
            out.append(f"| {corner} | FAILED | | | | | | |")
            continue
        rssi = result["rssi"]
        out.append(f"| {corner} | {rssi['phase']} | {rssi['settle_ns']:.0f} | {rssi['mean_settle_ns']:.0f} | "
                   f"{rssi['final_ua']:.2f} | {rssi['error_ua']:+.2f} | {rssi['error_pct']:+.2f} | "
                   f"{rssi['ripple_ua']:.2f} |")
    out += ["",
            f"The table compares the model's rssi_ua_o, the current that the rssi pin sources, times "
            f"{RSSI_SCALE:g} with the mean light of {LIGHT_MEAN_UA:.2f} uA over {RSSI_STOP_NS - START_NS:g} ns of "
            f"PRBS7 from the rise of en, with fast high from {FAST_ON_NS:g} to {FAST_OFF_NS:g} ns. Each corner runs "
            "the phase whose error after the fade is the largest. "
            f"The reading is sampled every {RSSI_STEP_S * 1e9:g} ns, and its time to within "
            f"{RSSI_BAND * 100:g}% is the first sample after the last one outside that band. The period mean is "
            f"the reading's mean over the PRBS7 period before each sample, {RSSI_FINAL_NS:g} ns, which takes out "
            "the ripple of the loop following the pattern's runs and leaves its settling. It is known from one "
            "period into the run, so its time cannot be shorter than that. The error is that of "
            "the period mean at the end, and holds the replica's fitted ratio as well as what the loop has not "
            "settled. The ripple is the spread of the samples over that last period, and where it nears the band "
            "it, not the loop's settling, sets the reading's time. The ratio comes from an operating point of the "
            "receiver with the loop "
            "settled on the mean light (benches/model/rssi.sp). The 40 kohm and 1 pF load on the pin is not "
            "in the model.", ""]
    return out


def params_summary(results):
    out = ["## Fitted parameters", "",
           "| corner | " + " | ".join(f"{name} ({unit})" if unit else name for name, _, unit, _ in REPORTED_PARAMS)
           + " |",
           "|---|" + "---|" * len(REPORTED_PARAMS)]
    for corner, result in results.items():
        if "failure" in result:
            out.append(f"| {corner} |" + " |" * len(REPORTED_PARAMS))
            continue
        cells = []
        for name, scale, _unit, form in REPORTED_PARAMS:
            value = result["params"].get(name)
            cells.append("missing" if value is None else form.format(value * scale))
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    out += ["",
            "ZtLimitHighV and ZtLimitLowV are the TIA's output limits above and below zero, each the L of "
            "L tanh(x / L) fitted to a dc sweep of the input current with Gm2 off (benches/model/limit.sp), up to "
            "the sweep's largest output on that side. SensePoleHz is the input filter's pole from the fast-mode "
            "transconductance, and NormalPoleHz the further pole of the normal Gm's mirrors. CintF and "
            "CintSeriesOhm are the Miller integrator's capacitance and the series resistance that its nulling "
            "resistor less the second stage's 1/gm leaves, both at 1 MHz (benches/model/cint.sp). PresetV is vint - "
            "vref with en low, and StartStepV the move of vint over the second stage's start-up in the dark "
            "wake-up, less what the normal Gm integrates meanwhile. Gm2OffsetV is the vint - vref at which Gm2 "
            "steers half its tail, and VintLowV and VintHighV the limits of vint with Gm1's first stage fully "
            "steered (benches/model/range.sp).", ""]
    return out


def burst_summary(burst):
    out = [f"## Wake-up with a {BURST_PEAK_UA:g} uA burst at tt", ""]
    if "failure" in burst:
        return out + [f"FAILED: {burst['failure']}", ""]
    figures = burst["figures"]
    verdict = "met" if figures["wake_error_pct"] <= WAKE_BUDGET_PCT else "MISSED"
    out += ["From `signoff sim corners/records.toml model_burst --corner tt` on commit "
            f"{commit_text(burst['commit'])}, with "
            f"{views(burst['schematics'])}. The transistors and the model wake from power-down on the model "
            f"bench's PRBS7 light with a peak of {figures['peak_ua']:g} uA, twice the specification's, and are "
            "judged by the model_wakeup row's rule, the first of 16 correctly sliced bits. The model's TIA "
            f"limits at tt are {figures['zt_limit_high_mv']:.1f} mV above zero and {figures['zt_limit_low_mv']:.1f} "
            "mV below it.", "",
            "| figure | transistors | model |", "|---|---|---|",
            f"| wake-up after en (ns) | {figures['wake_transistor_ns']:.3f} | {figures['wake_model_ns']:.3f} |",
            f"| correction current over the last bit before the fall of fast (uA) | {figures['icor_fall_ua']:.2f} | "
            f"{figures['icor_fall_model_ua']:.2f} |",
            "",
            f"The model's wake-up differs by {figures['wake_error_pct']:.2f}% against the {WAKE_BUDGET_PCT:g}% "
            f"of the model_wakeup row: {verdict}.", ""]
    return out


def report(results, burst=None, weak_runs=None):
    link = link_phase()
    ran = {corner: result["commit"] for corner, result in results.items() if "commit" in result}
    source = commits(ran) if ran else "no commit, since no corner ran"
    schematics = set().union(*(result.get("schematics", set()) for result in results.values()))
    out = ["# Long records on the real-number model", "",
           f"Generated by `make model-records` (tools/model_records.py) on {source}. The figures come from the "
           "real-number model in Icarus with its parameters from the block simulations of that commit "
           f"(`signoff sim corners/records.toml model_params`, with {views(schematics)}). Each corner ran once "
           "without mismatch.",
           "",
           "## Summary", "",
           "| corner | worst phase | error at worst phase (uA) | budget (uA) | verdict | vertical opening (mV) | "
           "horizontal opening (ps) | bit errors | bits checked |",
           "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        if "failure" in result:
            out.append(f"| {corner} | FAILED | | {BUDGET_UA:g} | FAILED: {result['failure']} | | | | |")
            continue
        phase, error = worst_phase({key: value[1] for key, value in result["sweep"].items()})
        verdict = "met" if error <= BUDGET_UA else "MISSED"
        record = result["record"]
        closed = "" if record["vertical_mv"] > 0 else " (CLOSED)"
        missed = "" if record["errors"] == 0 else " (MISSED)"
        out.append(f"| {corner} | {phase} | {error:.2f} | {BUDGET_UA:g} | {verdict} | "
                   f"{record['vertical_mv']:.1f}{closed} | {record['horizontal_ps']:.0f} | "
                   f"{record['errors']}{missed} | {record['checked']} |")
    out += ["",
            "A phase is the rotation of PRBS7 at the rise of en, as tools/prbs7.py --phase counts it, so the fall of "
            f"fast meets a different stretch of the pattern at each of the 127 phases. The link bench runs phase "
            f"{link}. Each phase ran to {PHASE_STOP_NS:g} ns with en at {START_NS:g} ns and fast high from "
            f"{FAST_ON_NS:g} to {FAST_OFF_NS:g} ns. The error is the distance of the mean correction current over "
            f"{ERROR_FROM_NS:g} to {ERROR_TO_NS:g} ns from the mean light of {LIGHT_MEAN_UA:.2f} uA, which the link "
            "bench judges once the fast tail has faded.",
            "",
            f"The long record is {RECORD_PERIODS} periods of PRBS7 at phase {RECORD_PHASE}, "
            f"{RECORD_PERIODS * prbs7.PERIOD} bits. Its bit errors count the model's decisions from the wake-up "
            "deadline, 200 ns after en, to the end, at the latency with the fewest errors, an undecided bit "
            f"counting as an error. The eye is that of out_v, the TIA's differential output, from "
            f"{RECORD_TRACE_FROM_NS:g} ns on. Its vertical opening is the lowest '1' minus the highest '0' at the "
            f"rising clock edges ({CLOCK_NS} ns into each bit), with the latency in whole bits that opens it most, "
            "and its horizontal opening is the width of the offsets from those edges at which that opening stays "
            "positive.", ""]
    out += weak_summary(results)
    if weak_runs:
        out += weak_comparison(weak_runs)
    out += rssi_summary(results) + params_summary(results)
    if burst is not None:
        out += burst_summary(burst)

    for corner, result in results.items():
        out += [f"## {corner}", ""]
        if "failure" in result:
            out += [f"FAILED: {result['failure']}", ""]
            continue
        record = result["record"]
        phase, error = worst_phase({key: value[1] for key, value in result["sweep"].items()})
        out += ["### Long record", "",
                "| figure | value |", "|---|---|",
                f"| bits | {record['bits']} |",
                f"| bits checked | {record['checked']} |",
                f"| bit errors | {record['errors']}{'' if record['errors'] == 0 else ' (MISSED)'} |",
                f"| decision latency (bits) | {record['decision_latency']} |",
                f"| out_v latency at the edges (bits) | {record['latency']} |",
                f"| clock edges in the eye | {record['eyes']} |",
                f"| vertical opening at the edges (mV) | {record['vertical_mv']:.1f}"
                f"{'' if record['vertical_mv'] > 0 else ' (CLOSED)'} |",
                f"| horizontal opening (ps) | {record['horizontal_ps']:.0f} |",
                f"| widest vertical opening (mV) | {record['widest_mv']:.1f} |",
                f"| its offset from the edges (ps) | {record['widest_ps']:+.0f} |",
                "",
                "### Fall of fast", "",
                f"Worst phase {phase} with {error:.2f} uA against the budget of {BUDGET_UA:g} uA: "
                f"{'met' if error <= BUDGET_UA else 'MISSED'}. The link bench's phase {link} gives "
                f"{result['sweep'][link][1]:.2f} uA.", "",
                "| phase | correction current at the fall (uA) | error after the fade (uA) | verdict |",
                "|---|---|---|---|"]
        for key in sorted(result["sweep"]):
            fall, value = result["sweep"][key]
            out.append(f"| {key} | {fall:.2f} | {value:.2f} | {'met' if value <= BUDGET_UA else 'MISSED'} |")
        out.append("")

        out += ["### Weak burst", "",
                f"The latest wake-up is phase {weak_phase_text(result['weak'])}.", "",
                "| phase | wake-up after en (ns) | correction current over the last bit of fast (uA) | "
                "against the mean light (uA) |", "|---|---|---|---|"]
        for key in sorted(result["weak"]):
            run = result["weak"][key]
            out.append(f"| {key} | {wake_text(run['wake_ns'])} | {run['fall_ua']:.2f} | {run['fall_error_ua']:+.2f} |")
        out.append("")

        rssi = result["rssi"]
        out += ["### Signal strength", "",
                f"At phase {rssi['phase']} the reading stays within {RSSI_BAND * 100:g}% of the mean light from "
                f"{rssi['settle_ns']:.0f} ns after en, and its period mean from {rssi['mean_settle_ns']:.0f} ns.", "",
                f"| time after en (us) | {RSSI_SCALE:g} x rssi (uA) | its mean over the period before (uA) | "
                "that mean against the light (%) |", "|---|---|---|---|"]
        for at, reading, mean in rssi["samples"]:
            out.append(f"| {at:g} | {reading:.2f} | {mean:.2f} | {100 * (mean / LIGHT_MEAN_UA - 1):+.2f} |")
        out.append("")

    out += ["## Cost", "",
            f"Wall time of each record, {WORKERS} model runs at a time for the sweep of phases.", "",
            "| corner | phases (s) | weak phases (s) | long record (s) |", "|---|---|---|---|"]
    for corner, result in results.items():
        if "failure" not in result:
            out.append(f"| {corner} | {result['sweep_s']:.0f} | {result['weak_s']:.0f} | {result['record_s']:.0f} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="build/records/params_CORNER.log of each corner")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "records", "model"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--burst", help=f"log of the model bench at tt with a {BURST_PEAK_UA:g} uA burst")
    parser.add_argument("--weak", nargs="+", default=[], metavar="LOG",
                        help="build/records/weak_CORNER.log of the model bench on the weak burst at each corner")
    args = parser.parse_args(argv)

    results = {}
    for log in args.logs:
        corner = corner_name(log)
        try:
            results[corner] = corner_records(log, args.work)
            record = results[corner]["record"]
            print(f"{corner}: phases {results[corner]['sweep_s']:.0f} s, record {results[corner]['record_s']:.0f} s, "
                  f"{record['errors']} errors, eye {record['vertical_mv']:.1f} mV {record['horizontal_ps']:.0f} ps",
                  file=sys.stderr)
        except RecordError as error:
            results[corner] = {"failure": str(error)}
            print(f"model_records: {corner}: {error}", file=sys.stderr)

    burst = None
    if args.burst:
        try:
            burst = burst_record(args.burst)
        except RecordError as error:
            burst = {"failure": str(error)}
            print(f"model_records: burst: {error}", file=sys.stderr)

    weak_runs = {}
    for log in args.weak:
        corner = corner_name(log)
        try:
            weak_runs[corner] = weak_record(log)
        except RecordError as error:
            weak_runs[corner] = {"failure": str(error)}
            print(f"model_records: weak {corner}: {error}", file=sys.stderr)

    with open(args.out, "w") as handle:
        handle.write(report(results, burst, weak_runs))
    failed = any("failure" in result for result in list(results.values()) + list(weak_runs.values()))
    failed = failed or (burst is not None and "failure" in burst)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
