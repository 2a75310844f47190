"""Add the EXTBlock layer (111/0) that Magic leaves out over poly resistors to a GDS, in place.

usage: python3 layout/finish_gds.py GDS [TOPCELL], or klayout -zz -r layout/finish_gds.py -rd gds=GDS
"""
import sys

try:                                   # inside klayout -zz the module is pya
    import pya as kdb
except ImportError:
    import klayout.db as kdb

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
# grown 0.18 um past the body (Rppd.d), with gaps under 0.31 um closed (EXTB.b), as the kit's PCells draw it
ENCLOSURE_UM, MERGE_UM = 0.18, 0.155


def args():
    if "gds" in globals():
        return globals()["gds"], globals().get("top")
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    return sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None


def main():
    path, topname = args()
    layout = kdb.Layout()
    layout.read(path)
    if topname:
        top = layout.cell(topname)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            sys.exit(f"{path}: {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    dbu = layout.dbu

    def region(ln):
        idx = layout.find_layer(*ln)
        return kdb.Region() if idx is None else kdb.Region(top.begin_shapes_rec(idx))

    body = region(POLYRES).merged()
    poly = (region(GATPOLY) + body).merged()
    resistors = poly.interacting(body)
    ext = resistors.sized(int(round(ENCLOSURE_UM / dbu)))
    grow = int(round(MERGE_UM / dbu))
    ext = ext.sized(grow).sized(-grow)
    old = region(EXTBLOCK)
    new = (ext + old).merged()
    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()         # old EXTBlock of the top cell is part of `new`
    top.shapes(target).insert(new)
    layout.write(path)
    print(f"{path}: EXTBlock over {resistors.count()} poly resistor(s), {new.area() * dbu * dbu:.1f} um^2")


main()
