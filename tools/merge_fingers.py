#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted netlist into one MOS instance each.

Magic extracts every gate finger as a device of its own, which makes a drawn block four times as many PSP
instances as its schematic and the receiver's transients three to four times slower. Fingers that share
model, length, gate, body and the pair of source and drain nets are one device with the kit's ng: widths,
junction areas and perimeters add up, and the kit's mismatch scales with the total area as before.
Capacitors, resistors and every other line pass through unchanged.

usage: python3 tools/merge_fingers.py EXTRACTED.spice > MERGED.spice
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import device_area  # noqa: E402

SUMMED = ("w", "ad", "as", "pd", "ps")
KNOWN = set(SUMMED) | {"l", "ng", "pre_layout"}


class MergeError(Exception):
    pass


def number(text, where):
    """A size or junction figure as Magic writes it (2u, 0.38p)."""
    try:
        return device_area.length(text, where)
    except device_area.AreaError as error:
        raise MergeError(str(error)) from None


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def mos(line, where):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_lv_"):
        return None
    if not fields[5].endswith(("nmos", "pmos")):
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"{where}: unexpected '{field}'")
        key, value = field.split("=", 1)
        if key not in KNOWN:
            raise MergeError(f"{where}: unknown parameter '{key}'")
        params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: no {key}")
    return fields[0], *fields[1:6], params


def merge(text):
    """The merged netlist's text."""
    out = []
    groups = {}
    for index, line in enumerate(logical_lines(text), 1):
        where = f"line {index}"
        if line.lower().startswith(".ends"):
            for group in groups.values():
                out.append(device_line(group))
            groups = {}
        device = mos(line, where)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, body, model, params = device
        values = {key: number(params.get(key, "0"), where) for key in SUMMED}
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        length = number(params["l"], where)
        fingers = int(number(params.get("ng", "1"), where))
        key = (model, length, gate, body, drain, source, params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model, "l": length,
                           "ng": 0, "pre_layout": params.get("pre_layout"), **{k: 0.0 for k in SUMMED}}
        group = groups[key]
        group["ng"] += fingers
        for key_sum in SUMMED:
            group[key_sum] += values[key_sum]
    if groups:
        raise MergeError("a device stands outside any subcircuit")
    return "\n".join(out) + "\n"


def device_line(group):
    words = [group["name"], *group["nets"], group["model"], f"w={group['w']:.6g}", f"l={group['l']:.6g}",
             f"ng={group['ng']}"]
    words += [f"{key}={group[key]:.6g}" for key in ("ad", "as", "pd", "ps")]
    if group["pre_layout"] is not None:
        words.append(f"pre_layout={group['pre_layout']}")
    return " ".join(words)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        with open(sys.argv[1]) as handle:
            text = handle.read()
        sys.stdout.write(merge(text))
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
