#!/usr/bin/env python3
"""Clock-phase window of the slicer: the link bench at tt with the clock moved in 100 ps steps from its nominal place."""

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOMINAL_DELAY_NS = 1.55
# the clock pulse rises in 50 ps, so its edge sits 25 ps after the pulse's delay
EDGE_NS = 0.025
STEP_PS = 100
MAX_STEPS = 12
FIGURES = ("errors", "checked", "wake_ns", "early_errors")
NO_WAKE = "no run of 16 correct bits"


class WindowError(Exception):
    pass


def parse_run(text, source="run"):
    """Figures of one link run from its log; every one must be there exactly once, as a number.

    A run that never woke up has no wake-up time or early errors, and says so; it fails."""
    figures = {}
    woke = NO_WAKE not in text
    for name in FIGURES:
        if not woke and name in ("wake_ns", "early_errors"):
            figures[name] = None
            continue
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise WindowError(f"{source}: {len(found)} lines of '{name} = number'")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise WindowError(f"{source}: '{name} = {found[0]}' is not a number")
    return figures


def passes(figures):
    """No bit error from the wake-up on: neither before the 200 ns deadline nor after it, with bits compared."""
    if figures["wake_ns"] is None:
        return False
    return figures["errors"] == 0 and figures["early_errors"] == 0 and figures["checked"] > 0


def window(results):
    """The run of passing offsets around 0 ps, as (lowest, highest), from {offset_ps: passed}.

    Each side must end in a failing offset, so that the range is bounded by a measured failure."""
    if results.get(0) is not True:
        raise WindowError("the nominal clock place does not pass")
    low = 0
    while results.get(low - STEP_PS) is True:
        low -= STEP_PS
    high = 0
    while results.get(high + STEP_PS) is True:
        high += STEP_PS
    for edge, side in ((low - STEP_PS, "early"), (high + STEP_PS, "late")):
        if results.get(edge) is not False:
            raise WindowError(f"no failing run bounds the {side} side at {edge} ps")
    return low, high


def run_offset(config, offset_ps, folder):
    delay_ns = NOMINAL_DELAY_NS + offset_ps / 1000.0
    out = os.path.join(folder, f"offset_{offset_ps:+d}ps".replace("+", "p").replace("-", "m"))
    command = ["signoff", "sim", config, "link", "--corner", "tt", "--samples", "0",
               "--at", f"tclk={delay_ns:.3f}n", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # the checker's figures are in post.log, beside the deck's run.log
    logs = sorted(glob.glob(os.path.join(out, "spec", "link", "*", "post.log")))
    if len(logs) != 1:
        raise WindowError(f"offset {offset_ps} ps: {len(logs)} checker logs under {out}\n{result.stdout}{result.stderr}")
    with open(logs[0]) as handle:
        return parse_run(handle.read(), logs[0])


def search(config, folder, workers):
    """Both sides at once, each side stepping out until its first failure."""
    results, figures = {}, {}
    figures[0] = run_offset(config, 0, folder)
    results[0] = passes(figures[0])
    if not results[0]:
        raise WindowError("the nominal clock place does not pass")
    open_sides = {-1: True, 1: True}
    step = 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        while any(open_sides.values()):
            if step > MAX_STEPS:
                raise WindowError(f"no failure within {MAX_STEPS} steps of {STEP_PS} ps")
            offsets = [sign * step * STEP_PS for sign, going in open_sides.items() if going]
            for offset, found in zip(offsets, pool.map(lambda offset: run_offset(config, offset, folder), offsets)):
                figures[offset] = found
                results[offset] = passes(found)
                if not results[offset]:
                    open_sides[1 if offset > 0 else -1] = False
            step += 1
    return results, figures


def report(results, figures, commit):
    low, high = window(results)
    lines = [
        "# Clock-phase window",
        "",
        f"The slicer's clock was moved in {STEP_PS} ps steps from its nominal edge, "
        f"{NOMINAL_DELAY_NS + EDGE_NS:.3f} ns into each bit, and the `link` bench ran at tt with every drawn block "
        f"extracted (`make clock-window` on commit {commit}). A place passes with no bit error from the wake-up on.",
        "",
        f"The window with no error runs from {low:+d} to {high:+d} ps around the nominal edge, "
        f"{NOMINAL_DELAY_NS + EDGE_NS + low / 1000:.3f} to {NOMINAL_DELAY_NS + EDGE_NS + high / 1000:.3f} ns into the bit, "
        f"{high - low} ps wide with {STEP_PS} ps steps.",
        "",
        "| offset (ps) | edge in the bit (ns) | wake-up (ns) | errors after 200 ns | errors before 200 ns | bits compared | passes |",
        "|---|---|---|---|---|---|---|",
    ]
    for offset in sorted(figures):
        found = figures[offset]
        wake = "none" if found["wake_ns"] is None else f"{found['wake_ns']:.1f}"
        early = "" if found["early_errors"] is None else f"{found['early_errors']:.0f}"
        lines.append(f"| {offset:+d} | {NOMINAL_DELAY_NS + EDGE_NS + offset / 1000:.3f} | {wake} | "
                     f"{found['errors']:.0f} | {early} | {found['checked']:.0f} | {'yes' if results[offset] else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/rx.toml")
    parser.add_argument("--folder", default="build/clock")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        results, figures = search(args.config, args.folder, args.workers)
        text = report(results, figures, args.commit)
    except WindowError as error:
        print(f"clock window: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
