"""Draw a GDS cell as a PNG with the kit's layer colours: layout_png.py GDS CELL PNG [PIXELS]"""
import os
import sys

import klayout.lay as lay


def main(gds, cell, png, pixels=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: layout_png.py GDS CELL PNG [PIXELS]")
    main(*sys.argv[1:4], *(int(a) for a in sys.argv[4:]))
