#!/usr/bin/env python3
"""Fail a run whose DC solution ngspice reached only by its transient fallback."""

import argparse
import os
import sys

FALLBACK = "Transient op started"
FINISHED = "No. of Data Rows"


def check(text):
    """The number of analyses that finished, or an error for a fallback or a log with none."""
    fallbacks = text.count(FALLBACK)
    if fallbacks:
        raise ValueError(f"{fallbacks} operating point(s) reached only by the transient fallback")
    finished = text.count(FINISHED)
    if not finished:
        raise ValueError("no analysis finished in the log")
    return finished


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice's output of the run, in SIGNOFF_DIR when relative")
    args = parser.parse_args()
    log = args.log
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(log):
        log = os.path.join(folder, log)
    try:
        with open(log) as handle:
            finished = check(handle.read())
    except (OSError, ValueError) as error:
        print(f"op_check: {args.log}: {error}", file=sys.stderr)
        return 1
    print(f"op_check: {finished} analyses, none by the transient fallback")
    return 0


if __name__ == "__main__":
    sys.exit(main())
