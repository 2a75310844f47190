#!/usr/bin/env python3
"""Minutes of each bench's runs in a signoff build folder, from the times of each run's files.

signoff writes NAME.log.cmd just before it starts a tool and NAME.log until the tool ends, so the
difference of their modification times is the run's wall time. Each ngspice run is one thread, so
on a machine with a free core per run this is its CPU time, and on a busy machine an upper bound.
"""

import argparse
import os
import sys


class MinutesError(Exception):
    pass


def group_of(relative):
    """spec/link/tt/run.log belongs to bench link, a fault's runs to that fault, the rest to their check."""
    parts = relative.split(os.sep)
    if parts[0] in ("spec", "faults") and len(parts) > 2:
        return parts[1] if parts[0] == "spec" else f"fault {parts[1]}"
    if len(parts) > 1:
        return parts[0]
    raise MinutesError(f"{relative}: not inside a check's folder")


def runs(folder):
    """(group, seconds) for every tool run under folder that has a command and a log."""
    found = []
    for path, _, files in os.walk(folder):
        for name in files:
            if not name.endswith(".log.cmd"):
                continue
            command = os.path.join(path, name)
            log = command[: -len(".cmd")]
            if not os.path.exists(log):
                raise MinutesError(f"{log}: started but left no log")
            seconds = os.stat(log).st_mtime - os.stat(command).st_mtime
            if seconds < 0:
                raise MinutesError(f"{log}: older than its command")
            found.append((group_of(os.path.relpath(log, folder)), seconds))
    if not found:
        raise MinutesError(f"{folder}: no tool runs")
    return found


def minutes_by_group(folders):
    totals = {}
    for folder in folders:
        if not os.path.isdir(folder):
            raise MinutesError(f"{folder}: no such folder")
        name = os.path.basename(os.path.normpath(folder))
        for group, seconds in runs(folder):
            key = (name, group)
            count, total = totals.get(key, (0, 0.0))
            totals[key] = (count + 1, total + seconds / 60)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff build folders, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        totals = minutes_by_group(args.folders)
    except MinutesError as error:
        print(f"bench_minutes: {error}", file=sys.stderr)
        return 1
    print("| configuration | bench or check | runs | minutes |")
    print("|---|---|---|---|")
    for (name, group), (count, minutes) in sorted(totals.items(), key=lambda item: (item[0][0], -item[1][1])):
        print(f"| {name} | {group} | {count} | {minutes:.1f} |")
    total = sum(minutes for _, minutes in totals.values())
    print(f"| all | | {sum(count for count, _ in totals.values())} | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
