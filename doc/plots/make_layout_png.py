# ------------------------------------------------------------------
# make_layout_png.py  --  PNG view of one drawn cell
# ------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plots/make_layout_png.py CELL.gds OUT.png
#    or: klayout -zz -r doc/plots/make_layout_png.py -rd gds=CELL.gds -rd png=OUT.png
# Colours come from the kit's KLayout layer properties.
import os
import sys

try:
    import pya
except ImportError:
    import klayout.lay as pya

WIDTH_PX = 1000
MARGIN = 1.05


def layer_properties():
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                        "tech", "sky130A.lyp")


def write_png(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"make_layout_png: no layout {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox()
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1), box.height() * (MARGIN - 1)))
    view.save_image(png, WIDTH_PX, height_px)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    if "gds" in globals() and "png" in globals():
        write_png(gds, png)
    elif len(sys.argv) == 3:
        write_png(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: make_layout_png.py CELL.gds OUT.png")
