"""Write a small PNG picture of one cell of a GDS file.

usage: python3 layout/plot_layout.py GDS CELL PNG [WIDTH_PX], or klayout -zz -r with -rd gds= cell= png=
"""
import sys

try:                                   # inside klayout -zz the module is pya
    import pya as kl
    kdb = klay = kl
except ImportError:
    import klayout.db as kdb
    import klayout.lay as klay

# (layer, datatype): (name, colour, KLayout dither pattern: 0 solid, 1 hollow, 5 hatched, 9 dense hatched)
STYLE = [
    ((1, 0), "Activ", 0x33aa33, 1),
    ((5, 0), "GatPoly", 0xd02020, 0),
    ((128, 0), "PolyRes", 0xe87070, 5),
    ((6, 0), "Cont", 0x000000, 0),
    ((8, 0), "Metal1", 0x2060ff, 9),
    ((19, 0), "Via1", 0x102080, 0),
    ((10, 0), "Metal2", 0xd020d0, 5),
    ((29, 0), "Via2", 0x801080, 0),
    ((30, 0), "Metal3", 0x10a0a0, 5),
    ((49, 0), "Via3", 0x006060, 0),
    ((50, 0), "Metal4", 0x909000, 5),
    ((66, 0), "Via4", 0x505000, 0),
    ((67, 0), "Metal5", 0xf0a000, 1),
    ((36, 0), "MIM", 0xf0c040, 5),
    ((125, 0), "TopVia1", 0x804000, 0),
    ((126, 0), "TopMetal1", 0x8040c0, 1),
]
TEXT = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


def args():
    if "gds" in globals():             # -rd gds=... cell=... png=...
        g = globals()
        return g["gds"], g["cell"], g["png"], int(g.get("width", 800))
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    return sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) > 4 else 800


def main():
    gds, cell, png, width = args()
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")            # fixed-size screen font: readable at any zoom
    idx = view.load_layout(gds, False)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"no cell {cell} in {gds}")
    view.cellview(idx).cell = top
    view.clear_layers()
    for (ln, dt), name, colour, dither in STYLE:
        lp = klay.LayerProperties()
        lp.source = f"{ln}/{dt}@{idx + 1}"
        lp.name = name
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = dither
        lp.width = 1
        view.insert_layer(view.end_layers(), lp)
    for ln, dt in TEXT:
        lp = klay.LayerProperties()
        lp.source = f"{ln}/{dt}@{idx + 1}"
        lp.frame_color = lp.fill_color = 0x000000
        lp.dither_pattern = 1
        lp.upper_hier_level = 1          # the top cell's labels only: the generators label their own terminals
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    box = top.dbbox()
    margin = kdb.DVector(max(3.0, 0.06 * box.width()), 1.5)   # room for labels at the edges
    view.zoom_box(box.enlarged(margin))
    height = max(200, int(width * (box.height() + 2 * margin.y) / (box.width() + 2 * margin.x)))
    view.save_image_with_options(png, width, height, 0, 0, 0, kdb.DBox(), False)
    print(f"{png}: {width}x{height} px, cell {cell} {box.width():.2f} x {box.height():.2f} um")


main()
