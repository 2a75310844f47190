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


def run_model(image, folder, name, pattern, stop_ns, trace_from_ns):
    """One model run; its pattern, decisions and trace go to files named after the run."""
    folder = os.path.abspath(folder)
    files = {kind: os.path.join(folder, f"{name}_{kind}.txt") for kind in ("pattern", "decisions", "trace")}
    with open(files["pattern"], "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in pattern))
    command = ["vvp", "-n", image, f"+pattern={files['pattern']}", f"+start_ns={START_NS}", f"+stop_ns={stop_ns}",
               f"+fast_on_ns={FAST_ON_NS}", f"+fast_off_ns={FAST_OFF_NS}", f"+decisions={files['decisions']}",
               f"+trace={files['trace']}", f"+trace_from_ns={trace_from_ns}"]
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
    found = re.findall(r"^commit = ([0-9a-f]{4,40})$", text, re.M)
    if len(found) != 1:
        raise RecordError(f"{log}: no single commit line")
    return found[0]


def run_schematics(log):
    """The cells that a run simulated from their schematics, from signoff's closing note."""
    text = read_log(log)
    found = re.findall(r"^Not a sign-off\. (?:Schematic of (.+?)|Configured netlists); runs in ", text, re.M)
    if len(found) != 1:
        raise RecordError(f"{log}: no single line says which netlists were simulated")
    return set(found[0].split(", ")) if found[0] else set()


def views(schematics):
    """How the blocks were simulated, for the report's opening."""
    if not schematics:
        return "every block extracted from its layout"
    return f"{', '.join(sorted(schematics))} from their schematics and every other block extracted from its layout"


def commits(by_corner):
    """The commit of every corner's run, named once where they agree."""
    if not by_corner:
        raise RecordError("no run to name a commit for")
    if len(set(by_corner.values())) == 1:
        return f"commit {next(iter(by_corner.values()))}"
    return "commits " + ", ".join(f"{commit} ({corner})" for corner, commit in by_corner.items())


def corner_name(log):
    return os.path.basename(log)[:-len(".log")].replace("params_", "")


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
    return {"sweep": sweep, "record": record, "sweep_s": sweep_s, "record_s": record_s, "commit": commit,
            "schematics": schematics}


# Report

def link_phase():
    return prbs7.worst_phase(prbs7.prbs7(), BIT_NS, FAST_OFF_NS - START_NS, 50.0)


def report(results):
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

    out += ["## Cost", "",
            f"Wall time of each record, {WORKERS} model runs at a time for the sweep of phases.", "",
            "| corner | phases (s) | long record (s) |", "|---|---|---|"]
    for corner, result in results.items():
        if "failure" not in result:
            out.append(f"| {corner} | {result['sweep_s']:.0f} | {result['record_s']:.0f} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="build/records/params_CORNER.log of each corner")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "records", "model"))
    parser.add_argument("--out", required=True)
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

    with open(args.out, "w") as handle:
        handle.write(report(results))
    return 1 if any("failure" in result for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
