"""Render a GDS cell to a PNG with the kit's layer colours.

usage: $PYTHON_EXE scripts/plot_layout.py GDS CELL PNG [WIDTH_PX]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, cell, png, width):
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = top.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    render(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) == 5 else 1600)
