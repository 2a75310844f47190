#!/usr/bin/env python3
"""Stock OpenROAD flow on the self-test logic, then its own timing at each Liberty corner."""

import glob
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DESIGN = os.path.join(HERE, "self_test")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SEED = "1"
NUMBER = r"-?\d+(?:\.\d+)?"

# Cells that hold no logic, left out of area_um2 and cells
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Boundary cell", "Antenna cell", "Decap cell", "Cover cell")


class FlowError(Exception):
    pass


# Report parsers

def sections(text):
    """Splits timing.tcl's output at its '== name ==' lines; the run must reach 'end'."""
    found = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^== (\w+) ==$", line)
        if match:
            name = match.group(1)
            if name in found:
                raise FlowError(f"section {name} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("timing report ends early")
    return {key: "\n".join(lines) for key, lines in found.items()}


def route_violations(log, drc_report):
    """Detailed-routing violations: the route log's last count, which the DRC report must match."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log has no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return int(counts[-1])


def antenna_violations(log):
    """Nets that break the antenna rule, from the last check in the route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowError("route log has no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowError("antenna net and pin counts disagree")
    return int(nets[-1])


def klayout_violations(lyrdb):
    """The kit deck's markers as (rules, global density): the latter are met by the chip's fill."""
    try:
        tree = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC database unreadable: {error}")
    descriptions = {}
    for category in tree.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""
    if not descriptions:
        raise FlowError("DRC database has no rules")
    rules, density = 0, 0
    items = tree.find("items")
    if items is None:
        raise FlowError("DRC database has no item list")
    for item in items.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"DRC marker of unknown rule {name!r}")
        if re.search(r"\bglobal\b.*\bdensity\b", descriptions[name], re.I):
            density += 1
        else:
            rules += 1
    return rules, density


def derate_pct(text):
    """The smaller of the early and late derates that write_sdc gives back, in percent."""
    early, late = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(rf"^set_timing_derate( -\w+)* -(early|late) ({NUMBER})( -\w+)*$", line.strip())
        if not match:
            raise FlowError(f"unparsed derate line: {line}")
        (early if match.group(2) == "early" else late).append(float(match.group(3)))
    if not early or not late:
        raise FlowError("derate missing on the early or the late side")
    return round(min(min(100 * (1 - value) for value in early), min(100 * (value - 1) for value in late)), 3)


def endpoint_slacks(text, check):
    """Slack of each endpoint in a '-format end' report; check is 'setup' or 'hold'."""
    slacks = []
    for line in text.splitlines():
        stripped = line.strip()
        if (not stripped or re.match(r"^(max_delay/setup|min_delay/hold) group ", stripped)
                or re.match(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$", stripped)
                or re.match(r"^-+$", stripped)):
            continue
        match = re.match(rf"^(.+?)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$", stripped)
        if not match:
            raise FlowError(f"unparsed endpoint line: {line}")
        required, actual, slack = (float(match.group(index)) for index in (2, 3, 4))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > 2e-4 or (slack < 0) != (match.group(5) == "VIOLATED"):
            raise FlowError(f"inconsistent endpoint line: {line}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"no {check} endpoints")
    return slacks


def worst_slack(text, check):
    """The worst endpoint slack, which must agree with the timer's own worst slack."""
    side = "max" if check == "setup" else "min"
    reported = re.findall(rf"^worst slack {side} ({NUMBER})$", text, re.M)
    if len(reported) != 1:
        raise FlowError(f"no single worst {side} slack")
    return float(reported[0])


def path(text):
    """One full path report: clock edges, network latencies, pin times, arrival and slack."""
    if len(re.findall(r"^Startpoint: ", text, re.M)) != 1:
        raise FlowError("expected exactly one path")
    found = {"edges": [], "network": [], "pins": {}, "arrival": None, "slack": None}
    for line in text.splitlines():
        match = re.match(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)$", line)
        if match:
            found["edges"].append((float(match.group(2)), match.group(4)))
            continue
        match = re.match(rf"^\s*({NUMBER})\s+({NUMBER})\s+clock network delay \((\w+)\)$", line)
        if match:
            if match.group(3) != "propagated":
                raise FlowError(f"clock not propagated: {line}")
            found["network"].append(float(match.group(1)))
            continue
        match = re.match(rf"^\s*({NUMBER})\s+({NUMBER}) [\^v] (\S+) \(", line)
        if match:
            found["pins"].setdefault(match.group(3), float(match.group(2)))
            continue
        match = re.match(rf"^\s*({NUMBER})\s+data arrival time$", line)
        if match and found["arrival"] is None:
            found["arrival"] = float(match.group(1))
            continue
        match = re.match(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", line)
        if match:
            found["slack"] = float(match.group(1))
    if not found["edges"] or found["arrival"] is None or found["slack"] is None:
        raise FlowError("path report lacks a clock edge, an arrival or a slack")
    return found


def clock_to_output(text):
    """Delay from the launching rising edge at the clock port to the output pin."""
    found = path(text)
    time, edge = found["edges"][0]
    if edge != "rise":
        raise FlowError("output path is not launched by a rising edge")
    return found["arrival"] - time


def input_to_register(text, port):
    """Delay from an input pin to the register's D pin, and the capture clock's latency at it."""
    found = path(text)
    if port not in found["pins"]:
        raise FlowError(f"path does not start at {port}")
    if len(found["network"]) != 2:
        raise FlowError("path report lacks the capture clock's latency")
    return found["arrival"] - found["pins"][port], found["network"][1]


def logic_cells(text):
    """Count and area of the cells that hold logic, from report_cell_usage."""
    rows = {}
    for line in text.splitlines():
        match = re.match(rf"^  (\S.*?)\s+(\d+)\s+({NUMBER})$", line)
        if match:
            rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
        elif line.strip() == "Cell instance report:":
            break
    if "Total" not in rows:
        raise FlowError("cell report has no total")
    count, area = rows["Total"]
    kinds = [key for key in rows if key != "Total"]
    if sum(rows[key][0] for key in kinds) != count:
        raise FlowError("cell report rows do not add up to its total")
    for kind in PHYSICAL_CELLS:
        if kind in rows:
            count -= rows[kind][0]
            area -= rows[kind][1]
    return count, round(area, 2)


def unannotated(text, floating):
    """Drivers without parasitics, allowed only where the output drives no net."""
    counts = re.findall(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if len(counts) != 1 or len(partial) != 1:
        raise FlowError("no unannotated driver count")
    if int(partial[0]):
        raise FlowError(f"{partial[0]} drivers partially annotated")
    names = [line.strip() for line in text.splitlines() if line.startswith(" ")]
    if len(names) < int(counts[0]):
        raise FlowError("unannotated drivers not listed")
    open_outputs = {line.strip() for line in floating.splitlines() if line.strip()}
    return [name for name in names if name not in open_outputs]


def corner_figures(text, corner):
    """All the figures of one corner's timing run."""
    parts = sections(text)
    for name in ("derate", "check", "annotation", "floating", "setup", "hold", "worst",
                 "inj_max", "inj_min", "dout_max", "dout_min", "cells"):
        if name not in parts:
            raise FlowError(f"timing report has no {name} section")
    if parts["check"].strip():
        raise FlowError(f"check_setup: {parts['check'].strip()}")
    missing = unannotated(parts["annotation"], parts["floating"])
    if missing:
        raise FlowError(f"drivers without parasitics: {' '.join(missing)}")
    figures = {}
    for check in ("setup", "hold"):
        worst = min(endpoint_slacks(parts[check], check))
        if abs(worst - worst_slack(parts["worst"], check)) > 2e-4:
            raise FlowError(f"worst {check} slack disagrees with the timer")
        figures[f"{check}_{corner}_ns"] = worst
    figures[f"inj_delay_max_{corner}_ns"] = clock_to_output(parts["inj_max"])
    figures[f"inj_delay_min_{corner}_ns"] = clock_to_output(parts["inj_min"])
    late_path, early_latency = input_to_register(parts["dout_max"], "dout_i")
    early_path, late_latency = input_to_register(parts["dout_min"], "dout_i")
    figures[f"dout_path_max_{corner}_ns"] = late_path
    figures[f"dout_path_min_{corner}_ns"] = early_path
    figures[f"clock_latency_max_{corner}_ns"] = late_latency
    figures[f"clock_latency_min_{corner}_ns"] = early_latency
    figures["derate_pct"] = derate_pct(parts["derate"])
    figures["cells"], figures["area_um2"] = logic_cells(parts["cells"])
    return figures


# Steps

def run(command, log, **env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, "TMPDIR": "/tmp", **env})
    return result.returncode


def read(path_name):
    try:
        with open(path_name) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"missing {path_name}: {error.strerror}")


def output_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("no build folder: give one or set SIGNOFF_DIR")
    folder = os.path.realpath(folder)
    inside = os.path.commonpath([folder, ROOT]) == ROOT
    if inside and os.path.commonpath([folder, os.path.join(ROOT, "build")]) != os.path.join(ROOT, "build"):
        raise FlowError(f"{folder} is in the repository outside build/")
    flow_home = os.environ.get("FLOW_HOME", "")
    if flow_home and os.path.commonpath([folder, os.path.realpath(flow_home)]) == os.path.realpath(flow_home):
        raise FlowError(f"{folder} is inside FLOW_HOME")
    return folder


def main(argv):
    folder = output_folder(argv[0] if argv else None)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={DESIGN}/config.mk",
            f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=1", f"OR_SEED={SEED}", "finish"]
    if run(make, os.path.join(folder, "flow.log")):
        raise FlowError(f"flow failed, see {folder}/flow.log")
    results = os.path.join(work, "results", "ihp-sg13g2", "self_test", "base")
    reports = os.path.join(work, "reports", "ihp-sg13g2", "self_test", "base")
    route_log = read(os.path.join(work, "logs", "ihp-sg13g2", "self_test", "base", "5_2_route.log"))

    figures = {
        "drc_route": route_violations(route_log, read(os.path.join(reports, "5_route_drc.rpt"))),
        "antenna": antenna_violations(route_log),
    }

    # Kit DRC, one process; it exits 1 whenever it finds a marker
    drc = os.path.join(folder, "drc")
    shutil.rmtree(drc, ignore_errors=True)
    deck = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    drc_log = os.path.join(folder, "drc.log")
    status = run([python, deck, f"--path={results}/6_final.gds", f"--run_dir={drc}", "--mp=1"], drc_log)
    databases = glob.glob(os.path.join(drc, "*_full.lyrdb"))
    if status not in (0, 1) or "Total DRC Run time" not in read(drc_log) or len(databases) != 1:
        raise FlowError(f"kit DRC did not finish, see {drc_log}")
    figures["drc_klayout"], figures["drc_klayout_density"] = klayout_violations(read(databases[0]))

    # Global density is judged on the chip after its fill, so it is printed but not counted here.
    figures["violations"] = figures["drc_route"] + figures["antenna"] + figures["drc_klayout"]

    # Timing on the flow's OpenRCX SPEF, one Liberty corner per session
    for corner, liberty in CORNERS.items():
        log = os.path.join(folder, f"timing_{corner}.log")
        status = run(["openroad", "-exit", "-no_init", os.path.join(HERE, "timing.tcl")], log,
                     TIMING_LIBERTY=os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib", liberty),
                     TIMING_RESULTS=results, TIMING_SDC=os.path.join(DESIGN, "constraint.sdc"),
                     TIMING_SDC_OUT=os.path.join(folder, f"timing_{corner}.sdc"))
        if status:
            raise FlowError(f"timing failed at {corner}, see {log}")
        for name, value in corner_figures(read(log), corner).items():
            if name in figures and figures[name] != value:
                raise FlowError(f"{name} differs between corners")
            figures[name] = value

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
