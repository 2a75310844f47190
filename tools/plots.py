#!/usr/bin/env python3
"""Datasheet plots from the runs of `make model-records` and the transistor wake-up at tt."""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import link_check  # noqa: E402
import model_fit  # noqa: E402
import model_records  # noqa: E402

SIZE = (8.0, 5.0)
DPI = 100
EXTRACTED = "every block extracted from its layout"


def figure(title, source):
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.suptitle(title, fontsize=11)
    fig.text(0.5, 0.01, source, ha="center", va="bottom", fontsize=7.5, color="0.3")
    return fig


def save(fig, out):
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def transimpedance(logs, out):
    commit = model_records.commits({model_records.corner_name(log): model_records.run_commit(log) for log in logs})
    fig = figure("Transimpedance |Zt| at three corners, 400 fF at the input, offset loop in normal mode",
                 f"signoff sim corners/records.toml model_params on {commit}, {EXTRACTED}")
    axes = fig.add_axes([0.1, 0.14, 0.86, 0.74])
    for log in logs:
        corner = model_records.corner_name(log)
        folder = model_records.run_folder(log, "zt.dat")
        freqs, (magnitude, _phase, _gain, _lim_phase) = model_fit.read_columns(os.path.join(folder, "zt.dat"), 4)
        axes.semilogx(freqs, [20 * math.log10(value) for value in magnitude], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Zt| (dBohm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(fig, out)


def printed(log, name):
    """A figure from the summary line that signoff sim printed."""
    with open(log) as handle:
        found = re.findall(rf"\b{name}=([-+0-9.eE]+)(?:,|$)", handle.read(), re.M)
    if len(found) != 1:
        raise model_records.RecordError(f"{log}: no single {name}")
    return float(found[0])


def wakeup(log, out):
    commit = model_records.run_commit(log)
    folder = model_records.run_folder(log, "wake.dat")
    wake_ns = model_records.START_NS + printed(log, "wake_transistor_ns")
    clock, dout, in_n, _vout, icor = link_check.read_wrdata(os.path.join(folder, "wake.dat"), 7)[:5]
    fig = figure("Wake-up from power-down at tt, PRBS7 light of 0 to 100 uA from 20 ns",
                 f"signoff sim signoff/rx.toml model --corner tt at commit {commit}, {EXTRACTED}")
    rows = [("dout (V)", dout, 1.0), ("correction (uA)", icor, 1e6), ("in_n (V)", in_n, 1.0)]
    axes = fig.subplots(len(rows), 1, sharex=True)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.14, hspace=0.12)
    for row, (label, trace, scale) in zip(axes, rows):
        row.plot([t * 1e9 for t, _ in trace], [v * scale for _, v in trace], linewidth=0.8)
        row.set_ylabel(label, fontsize=9)
        row.axvspan(80, 180, color="0.9", zorder=0)
        row.axvline(20, color="0.5", linewidth=0.8, linestyle="--")
        row.grid(True, alpha=0.3)
        row.axvline(wake_ns, color="tab:red", linewidth=0.8)
    axes[1].axhline(100 * 64 / 127, color="0.4", linewidth=0.8, linestyle=":")
    axes[1].text(2, 100 * 64 / 127 + 8, "mean light", fontsize=8)
    top = 0.5 * max(v for _, v in dout)
    axes[0].text(21, top, "en", fontsize=8)
    axes[0].text(wake_ns + 1, top, "wake-up", fontsize=8, color="tab:red")
    axes[0].text(82 + 30, top, "fast", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(0, clock[-1][0] * 1e9)
    save(fig, out)


def eye(log, work, out):
    commit = model_records.run_commit(log)
    folder = model_records.model_folder(log, work)
    pattern = model_records.read_pattern(os.path.join(folder, "record_pattern.txt"))
    first, outs, _icors = model_records.read_trace(os.path.join(folder, "record_trace.txt"))
    latency, offsets, openings, edges, labels = model_records.eye(pattern, first, outs)
    vertical = openings[offsets.index(0.0)]
    horizontal = model_records.horizontal_opening(offsets, openings)
    at_edges = [(label, model_records.sample(first, model_records.TRACE_STEP_S, outs, edge))
                for edge, label in zip(edges, labels)]
    lowest_one = min(value for label, value in at_edges if label == 1) * 1e3
    highest_zero = max(value for label, value in at_edges if label == 0) * 1e3

    values = numpy.array(outs) * 1e3
    times = first + numpy.arange(len(outs)) * model_records.TRACE_STEP_S
    span = model_records.BIT_NS * 1e-9
    xs, ys = [], []
    for edge in edges:
        low = int(math.ceil((edge - span - first) / model_records.TRACE_STEP_S))
        high = int(math.floor((edge + span - first) / model_records.TRACE_STEP_S))
        xs.append((times[low:high + 1] - edge) * 1e12)
        ys.append(values[low:high + 1])
    xs, ys = numpy.concatenate(xs), numpy.concatenate(ys)

    corner = model_records.corner_name(log)
    fig = figure(f"Eye of the TIA output out_v at {corner}, {len(pattern)} bits of PRBS7, real-number model",
                 f"make model-records at commit {commit}: the model with parameters from the block simulations "
                 "of the extracted blocks")
    axes = fig.add_axes([0.1, 0.2, 0.86, 0.68])
    counts, x_edges, y_edges = numpy.histogram2d(xs, ys, bins=(200, 300))
    axes.pcolormesh(x_edges, y_edges, numpy.log1p(counts.T), cmap="Greys", shading="flat", rasterized=True)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    for level in (lowest_one, highest_zero):
        axes.plot([-150, 150], [level, level], color="tab:red", linewidth=1.2)
    axes.set_xlabel("time from the rising clock edge (ps)")
    axes.set_ylabel("out_v (mV)")
    fig.text(0.5, 0.04, f"At the clock edge the lowest '1' is {lowest_one:.1f} mV and the highest '0' "
             f"{highest_zero:.1f} mV, an opening of {vertical * 1e3:.1f} mV.\nThe eye is open for "
             f"{horizontal * 1e12:.0f} ps ({len(edges)} edges, latency {latency} bits, no noise in the model).",
             ha="center", fontsize=8, color="tab:red")
    save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    zt = commands.add_parser("zt", help="|Zt| against frequency at each corner")
    zt.add_argument("logs", nargs="+", help="build/records/params_CORNER.log")
    wake = commands.add_parser("wake", help="the transistor wake-up at tt")
    wake.add_argument("log", help="log of signoff sim signoff/rx.toml model --corner tt")
    record = commands.add_parser("eye", help="the model's long PRBS7 eye")
    record.add_argument("log", help="build/records/params_CORNER.log of the corner's block simulations")
    record.add_argument("--work", default=os.path.join(model_records.ROOT, "build", "records", "model"),
                        help="the folder of tools/model_records.py's runs")
    for command in (zt, wake, record):
        command.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.plot == "zt":
            transimpedance(args.logs, args.out)
        elif args.plot == "wake":
            wakeup(args.log, args.out)
        else:
            eye(args.log, args.work, args.out)
    except (model_records.RecordError, model_fit.FitError, link_check.LinkError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
