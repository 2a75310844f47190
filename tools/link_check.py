#!/usr/bin/env python3
"""Wake-up time and bit errors of the link bench, from the clock and dout it wrote with wrdata."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs7  # noqa: E402

DEADLINE_NS = 200.0
RUN_BITS = 16
VALID_AFTER_NS = 0.5
LATENCIES = range(0, 8)


class LinkError(Exception):
    pass


def read_wrdata(path, columns):
    """Rows of a wrdata file holding `columns` vectors, as lists of (time, value) per vector."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LinkError(f"cannot read {path}: {error}")
    traces = [[] for _ in range(columns)]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise LinkError(f"{path}:{number}: expected {2 * columns} numbers, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LinkError(f"{path}:{number}: not a number in '{line.strip()}'")
        if any(math.isnan(value) for value in values):
            raise LinkError(f"{path}:{number}: NaN")
        for index in range(columns):
            traces[index].append((values[2 * index], values[2 * index + 1]))
    if len(traces[0]) < 2:
        raise LinkError(f"{path}: no waveform")
    return traces


def read_stimulus(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LinkError(f"cannot read {path}: {error}")
    match = re.search(r"^\* stimulus phase=(\d+) start_ns=(\S+) bit_ns=(\S+) bits=(\d+)$", text, re.M)
    if not match:
        raise LinkError(f"{path}: no stimulus line")
    phase, start_ns, bit_ns, bits = int(match[1]), float(match[2]), float(match[3]), int(match[4])
    pattern = prbs7.rotate(prbs7.prbs7(), phase)
    return [pattern[index % prbs7.PERIOD] for index in range(bits)], start_ns, bit_ns


def rising_edges(trace, level):
    """Times at which the trace crosses level upward, interpolated."""
    edges = []
    for (t0, v0), (t1, v1) in zip(trace, trace[1:]):
        if v0 < level <= v1:
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def value_at(trace, time, start=0):
    """Linear interpolation, with a search hint; returns (value, index)."""
    index = start
    while index + 1 < len(trace) and trace[index + 1][0] < time:
        index += 1
    if index + 1 >= len(trace):
        raise LinkError(f"waveform ends before {time * 1e9:.3f} ns")
    (t0, v0), (t1, v1) = trace[index], trace[index + 1]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0), index


def slice_bits(clock, dout, clock_high, logic_high, period_ns):
    """One decision per rising clock edge: 1 or 0 where dout holds a valid level over the whole window, else None."""
    decisions = []
    hint = 0
    for edge in rising_edges(clock, clock_high / 2):
        window = []
        try:
            for offset_ns in (VALID_AFTER_NS, period_ns - 0.05):
                value, hint = value_at(dout, edge + offset_ns * 1e-9, hint)
                window.append(value)
        except LinkError:
            break
        if all(value > 0.8 * logic_high for value in window):
            decisions.append((edge, 1))
        elif all(value < 0.2 * logic_high for value in window):
            decisions.append((edge, 0))
        else:
            decisions.append((edge, None))
    return decisions


def judge(decisions, pattern, start_ns, bit_ns, deadline_ns=DEADLINE_NS):
    """Latency, wake-up time, errors and bits checked after the deadline."""
    def expected(edge, latency):
        index = math.floor((edge * 1e9 - start_ns) / bit_ns) - latency
        return pattern[index] if 0 <= index < len(pattern) else None

    best = None
    for latency in LATENCIES:
        late = [(bit, expected(edge, latency)) for edge, bit in decisions if edge * 1e9 >= start_ns + deadline_ns]
        late = [(bit, want) for bit, want in late if want is not None]
        errors = sum(bit != want for bit, want in late)
        if late and (best is None or errors < best[1]):
            best = (latency, errors, len(late))
    if best is None:
        raise LinkError("no bits after the deadline")
    latency, errors, checked = best

    wake_ns = None
    run = 0
    for number, (edge, bit) in enumerate(decisions):
        if edge * 1e9 < start_ns:
            continue
        want = expected(edge, latency)
        run = run + 1 if want is not None and bit == want else 0
        if run == RUN_BITS:
            first_edge = decisions[number - RUN_BITS + 1][0]
            wake_ns = first_edge * 1e9 + VALID_AFTER_NS - start_ns
            break
    return latency, wake_ns, errors, checked


def early_errors(decisions, pattern, start_ns, bit_ns, latency, wake_ns):
    """Errors from the first of the 16 correct bits up to the deadline, a missing decision counting as one."""
    errors = 0
    for edge, bit in decisions:
        edge_ns = edge * 1e9
        if edge_ns + VALID_AFTER_NS - start_ns < wake_ns or edge_ns >= start_ns + DEADLINE_NS:
            continue
        index = math.floor((edge_ns - start_ns) / bit_ns) - latency
        if not 0 <= index < len(pattern):
            raise LinkError(f"no stimulus bit for the decision at {edge_ns:.3f} ns")
        errors += bit != pattern[index]
    return errors


def errors_from_wake(decisions, pattern, start_ns, bit_ns, latency, wake_ns):
    """Errors and decisions from the first of the 16 correct bits to the end, a missing decision counting as one."""
    errors = checked = 0
    for edge, bit in decisions:
        edge_ns = edge * 1e9
        if edge_ns + VALID_AFTER_NS - start_ns < wake_ns:
            continue
        index = math.floor((edge_ns - start_ns) / bit_ns) - latency
        if not 0 <= index < len(pattern):
            raise LinkError(f"no stimulus bit for the decision at {edge_ns:.3f} ns")
        errors += bit != pattern[index]
        checked += 1
    return errors, checked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with v(clk) and v(dout)")
    parser.add_argument("--stimulus", default="build/pd_prbs7_link.inc")
    parser.add_argument("--vdd", type=float, default=None, help="clock high level (default SIGNOFF_VDD)")
    parser.add_argument("--vddd", type=float, default=None, help="dout high level (default SIGNOFF_VDDD)")
    parser.add_argument("--from-wake", action="store_true", help="also count errors from the wake-up to the end")
    args = parser.parse_args(argv)

    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        vddd = args.vddd if args.vddd is not None else float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        print("link_check: no supply given (--vdd, --vddd or SIGNOFF_VDD, SIGNOFF_VDDD)", file=sys.stderr)
        return 2
    data = args.data
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(data):
        data = os.path.join(folder, data)

    try:
        pattern, start_ns, bit_ns = read_stimulus(args.stimulus)
        clock, dout = read_wrdata(data, 2)
        decisions = slice_bits(clock, dout, vdd, vddd, bit_ns)
        latency, wake_ns, errors, checked = judge(decisions, pattern, start_ns, bit_ns)
    except LinkError as error:
        print(f"link_check: {error}", file=sys.stderr)
        return 2

    print(f"latency_bits = {latency}")
    print(f"errors = {errors}")
    print(f"checked = {checked}")
    if wake_ns is None:
        print(f"link_check: no run of {RUN_BITS} correct bits after en", file=sys.stderr)
        return 1
    print(f"wake_ns = {wake_ns:.3f}")
    try:
        print(f"early_errors = {early_errors(decisions, pattern, start_ns, bit_ns, latency, wake_ns)}")
        if args.from_wake:
            errors, checked = errors_from_wake(decisions, pattern, start_ns, bit_ns, latency, wake_ns)
            print(f"wake_errors = {errors}")
            print(f"wake_checked = {checked}")
    except LinkError as error:
        print(f"link_check: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
