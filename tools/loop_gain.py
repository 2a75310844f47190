#!/usr/bin/env python3
"""Loop gain and phase margin by Tian's method, from two ngspice AC runs of a probed loop.

Each file holds, per frequency, v(x) and i(vi) of the run with the voltage probe on, then of the run with the
current probe on, as written by `wrdata` with wr_singlescale: freq, re, im, re, im, re, im, re, im.
The V/R amplifier's file holds v(sense) and v(tap) of the run with current into sense, then of the run with
current into tap, in the same layout.
"""

import argparse
import cmath
import math
import os
import sys


class LoopError(Exception):
    pass


def read_probe(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 9:
            raise LoopError(f"{path}:{number}: expected 9 numbers, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in '{line.strip()}'")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise LoopError(f"{path}:{number}: not finite")
        frequency = values[0]
        vx1, ix1, vx2, ix2 = (complex(values[k], values[k + 1]) for k in (1, 3, 5, 7))
        rows.append((frequency, vx1, ix1, vx2, ix2))
    if len(rows) < 3:
        raise LoopError(f"{path}: no sweep")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise LoopError(f"{path}: frequencies do not rise")
    return rows


def tian(vx1, ix1, vx2, ix2):
    """Loop gain T of a negative-feedback loop, so that T is positive at low frequency."""
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def blackman(sense1, tap1, sense2, tap2):
    """Loop gain T of the V/R amplifier by Blackman's impedance formula at sense, T = Z0 / Zcl - 1.

    Shorting sense kills the loop. Zcl is sense1 per ampere into sense. Z0 is the same with the pair's input
    held: the tap run, scaled so that tap follows sense, is added to the sense run. This assumes that the
    pair amplifies only the difference of its gate voltages.
    """
    scale = (sense1 - tap1) / (tap2 - sense2)
    return scale * sense2 / sense1


def low_frequency_gain_db(rows, gain):
    """|T| in dB at the lowest frequency, where a negative-feedback loop has T real and positive."""
    value = gain(*rows[0][1:])
    if value.real <= 0:
        raise LoopError(f"loop gain {value:.3g} at {rows[0][0]:g} Hz is not negative feedback")
    return 20 * math.log10(abs(value))


def phase_margin(rows, gain=tian):
    """Crossover frequency and phase margin in degrees, where |T| first falls through 1.

    A loop that another loop holds at low frequency can start below 1, so the search begins where |T| first
    exceeds 1. The phase is unwrapped from the lowest frequency on.
    """
    gains = [(frequency, gain(x1, y1, x2, y2)) for frequency, x1, y1, x2, y2 in rows]
    if all(abs(gain) <= 1 for _, gain in gains):
        raise LoopError("loop gain never exceeds 1")
    phase = math.degrees(cmath.phase(gains[0][1]))
    above = False
    for (f0, t0), (f1, t1) in zip(gains, gains[1:]):
        step = math.degrees(cmath.phase(t1)) - math.degrees(cmath.phase(t0))
        step = (step + 180) % 360 - 180
        next_phase = phase + step
        above = above or abs(t0) > 1
        if above and abs(t0) > 1 >= abs(t1):
            share = math.log(abs(t0)) / (math.log(abs(t0)) - math.log(abs(t1)))
            crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            at_crossover = phase + share * (next_phase - phase)
            return crossover, 180 + at_crossover
        phase = next_phase
    raise LoopError("loop gain never falls through 1")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tia", help="probe file of the shunt-feedback loop")
    parser.add_argument("loops", nargs="+", help="probe files of the offset loop, one per mode")
    parser.add_argument("--bias", required=True, help="injection file of the V/R amplifier")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")

    try:
        tia_hz, tia_pm = phase_margin(read_probe(os.path.join(folder, args.tia)))
        margins = []
        for path in args.loops:
            margins.append((phase_margin(read_probe(os.path.join(folder, path))), path))
        bias_rows = read_probe(os.path.join(folder, args.bias))
        bias_db = low_frequency_gain_db(bias_rows, blackman)
        bias_hz, bias_pm = phase_margin(bias_rows, blackman)
    except LoopError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 2

    print(f"tia_pm_deg = {tia_pm:.2f}")
    print(f"tia_crossover_mhz = {tia_hz / 1e6:.2f}")
    for (hertz, margin), path in margins:
        name = os.path.splitext(os.path.basename(path))[0].replace("stab_", "")
        print(f"{name}_pm_deg = {margin:.2f}")
        print(f"{name}_crossover_khz = {hertz / 1e3:.2f}")
    print(f"loop_pm_deg = {min(margin for (_, margin), _ in margins):.2f}")
    print(f"bias_loop_gain_db = {bias_db:.2f}")
    print(f"bias_pm_deg = {bias_pm:.2f}")
    print(f"bias_crossover_mhz = {bias_hz / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
