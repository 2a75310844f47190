#!/usr/bin/env python3
"""Distance from every part of a drawn block's MOS diffusion to the nearest tie of its well, from the GDS.

The kit's latch-up rules bound it at 20 um: LU.a for P+ diffusion in an n-well and its n-well tie, LU.b for
N+ diffusion in the p-well and its substrate tie. The kit's LU.b flags a diffusion only when no part of it
comes within 20 um of a tie, so a long diffusion with one tied end passes there; its LU.a measures each part.
This check measures each part for both: it grows the ties in 0.5 um octagonal steps, as the kit's deck does, an n-well tie's inside its
well only, and reports what is left of the diffusion past 20 um and the step at which the last part is
reached, which bounds the farthest part's distance to within 0.5 um.

usage: python3 tools/tie_reach.py GDS TOPCELL
Exit status 0 when every part is within the limit, 1 when one is not, 2 when the GDS cannot be read.
"""

import os
import sys

import klayout.db as kdb

# the kit's layer map (IHP SG13G2 layer table)
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
LIMIT_UM = 20.0
STEP_UM = 0.5
SEARCH_UM = 100.0      # past this the farthest part is reported as beyond it


class ReachError(Exception):
    pass


def layers(path, top):
    """The diffusions and ties of the cell top, derived as the kit's deck derives them."""
    if not os.path.isfile(path):
        raise ReachError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ReachError(f"{path}: cannot read as GDS: {error}") from None
    if not layout.has_cell(top):
        raise ReachError(f"{path}: no cell {top}")
    cell = layout.cell(top)
    units = round(1.0 / layout.dbu)

    def region(spec):
        # the polygons are copied out, since a region read off a layer, even a merged one, is lost with its
        # layout in some KLayout versions (0.30.8)
        index = layout.find_layer(*spec)
        if index is None:
            return kdb.Region()
        return kdb.Region(list(kdb.Region(cell.begin_shapes_rec(index)).merged().each()))

    activ, psd, nsd_block = region(ACTIV), region(PSD), region(NSD_BLOCK)
    nwell, pwell_block = region(NWELL), region(PWELL_BLOCK)
    if activ.is_empty():
        raise ReachError(f"{path}: cell {top} has no diffusion")
    pwell = kdb.Region(cell.bbox()) - pwell_block - nwell
    n_plus = activ - (psd + nsd_block)
    p_plus = activ & psd
    # (diffusion, its ties, the region the reach grows in): an n-well tie reaches only inside its well
    kinds = {
        "LU.a": (p_plus & nwell, n_plus & nwell, nwell),     # P+ in the n-well, n-well tie
        "LU.b": (n_plus & pwell, p_plus & pwell, None),      # N+ in the p-well, substrate tie
    }
    return kinds, units


def reach(diffusion, ties, units, inside=None):
    """(parts past LIMIT_UM as bounding boxes in um, farthest distance in um, None past SEARCH_UM), or
    ([], "none") for a cell without that diffusion."""
    if diffusion.is_empty():
        return [], "none"
    grown = ties.dup()
    distance = 0.0
    beyond = []
    step = round(STEP_UM * units)
    while True:
        left = diffusion - grown
        if left.is_empty():
            return beyond, distance
        if distance >= SEARCH_UM:
            return beyond, None
        if distance == LIMIT_UM:
            left.merge()
            beyond = [tuple(v / units for v in (b.left, b.bottom, b.right, b.top))
                      for b in (p.bbox() for p in left.each())]
        grown = grown.sized(step, 1)   # mode 1: octagonal corners, the deck's octagon_limit
        if inside is not None:
            grown &= inside
        distance += STEP_UM


def check(path, top):
    """{rule: (parts past the limit, farthest distance)} for one cell."""
    kinds, units = layers(path, top)
    return {rule: reach(diffusion, ties, units, inside) for rule, (diffusion, ties, inside) in kinds.items()}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-2], file=sys.stderr)
        return 2
    path, top = argv[1], argv[2]
    try:
        results = check(path, top)
    except ReachError as error:
        print(f"tie_reach: {error}", file=sys.stderr)
        return 2
    status = 0
    for rule, (beyond, farthest) in results.items():
        verdict = "pass" if not beyond else "FAIL"
        if farthest == "none":
            print(f"{verdict} {top} {rule}: no such diffusion in the cell")
            continue
        far = f"beyond {SEARCH_UM:.0f} um" if farthest is None else f"within {farthest:.1f} um"
        print(f"{verdict} {top} {rule}: every part {far} of a tie, limit {LIMIT_UM:.0f} um;"
              f" {len(beyond)} part(s) past it")
        for box in beyond:
            print("    part at (%.3f, %.3f) to (%.3f, %.3f) um" % box)
        if beyond:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
