# ------------------------------------------------------------------
# make_layout_png.py  --  PNG view of the drawn cells
# ------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plots/make_layout_png.py OUT.png CELL.gds [CELL.gds ...]
# The cells are placed side by side in the order given, bottoms
# aligned, as a picture of what is drawn, not as a floor plan. Colours
# come from the kit's KLayout layer properties.
import os
import sys
import tempfile

try:
    import pya
except ImportError:
    import klayout.lay as pya
    import klayout.db as db
else:
    db = pya

WIDTH_PX = 1400
GAP_UM = 4.0
MARGIN = 1.03


def layer_properties():
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                        "tech", "sky130A.lyp")


def combine(gds_files, path):
    """One layout holding every cell side by side, written to path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nowsem_drawn")
    x = 0.0
    for gds in gds_files:
        if not os.path.isfile(gds):
            sys.exit(f"make_layout_png: no layout {gds}")
        part = db.Layout()
        part.read(gds)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    layout.write(path)


def write_png(png, gds_files):
    with tempfile.TemporaryDirectory() as folder:
        combined = os.path.join(folder, "drawn.gds")
        combine(gds_files, combined)
        view = pya.LayoutView()
        view.load_layout(combined, True)
        view.load_layer_props(layer_properties())
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        box = view.cellview(0).layout().top_cell().dbbox()
        height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
        view.zoom_box(box.enlarged(box.width() * (MARGIN - 1), box.height() * (MARGIN - 1)))
        view.save_image(png, WIDTH_PX, height_px)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: make_layout_png.py OUT.png CELL.gds [CELL.gds ...]")
    write_png(sys.argv[1], sys.argv[2:])
