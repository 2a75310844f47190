#!/usr/bin/env python3
"""Sum of the drawn element areas of each block: MOS gates, rppd/rsil bodies and cap_cmim plates, in um^2.

This is a lower bound of the layout area, because it leaves out diffusions, contacts, wells, spacing and wiring.
"""

import argparse
import re
import sys

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
KINDS = {
    "sg13_lv_nmos": "mos",
    "sg13_lv_pmos": "mos",
    "rppd": "resistor",
    "rsil": "resistor",
    "cap_cmim": "capacitor",
}


class AreaError(Exception):
    pass


def length(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)", text.strip().lower())
    if not match:
        raise AreaError(f"{where}: cannot read '{text}' as a length")
    return float(match[1]) * SCALE[match[2]]


def instance_area(line, where):
    """Returns (kind, area in um^2) of one instance line, or None for a line that is not a kit device."""
    fields = line.split()
    model = next((field for field in fields[1:] if "=" not in field and field in KINDS), None)
    if model is None:
        return None
    params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    if "w" not in params or "l" not in params:
        raise AreaError(f"{where}: {model} without w and l")
    count = int(params.get("m", "1"))
    return KINDS[model], length(params["w"], where) * length(params["l"], where) * count * 1e12


def block_areas(path):
    """Areas per kind of every subcircuit in a SPICE file, joining '+' continuation lines."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}")
    lines = []
    for number, text in enumerate(raw, 1):
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    blocks, current = {}, None
    for number, text in lines:
        lower = text.strip().lower()
        where = f"{path}:{number}"
        if lower.startswith(".subckt"):
            current = text.split()[1]
            blocks[current] = {"mos": 0.0, "resistor": 0.0, "capacitor": 0.0}
        elif lower.startswith(".ends"):
            current = None
        elif lower.startswith("x") and current is not None:
            found = instance_area(text, where)
            if found:
                blocks[current][found[0]] += found[1]
    if not blocks:
        raise AreaError(f"{path}: no subcircuit")
    return blocks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    args = parser.parse_args()
    try:
        total = 0.0
        print("| block | MOS gates | resistors | capacitors | sum |")
        print("|---|---:|---:|---:|---:|")
        for path in args.files:
            for name, kinds in block_areas(path).items():
                block_sum = sum(kinds.values())
                total += block_sum
                print(f"| {name} | {kinds['mos']:.0f} | {kinds['resistor']:.0f} | {kinds['capacitor']:.0f} | {block_sum:.0f} |")
        print(f"| total | | | | {total:.0f} |")
    except AreaError as error:
        print(f"device_area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
