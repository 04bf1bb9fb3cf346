# ----------------------------------------------------------------------------
# plot.py   core layout picture for the datasheet
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot.py OUT.png CELL.gds [CELL.gds ...]
#
# Writes one PNG with the cells stacked, first on top, drawn with the kit's layer
# colours. The picture is committed as doc/core_layout.png; the GDS is not.

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
WIDTH_PX = 1200


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: plot.py OUT.png CELL.gds [CELL.gds ...]")
    target, sources = arguments[0], arguments[1:]

    # cells stacked in one layout, the first on top
    whole = db.Layout()
    whole.dbu = 0.001
    top = whole.create_cell("wtv_core")
    bottom = 0.0
    for source in reversed(sources):
        if not os.path.isfile(source):
            sys.exit(f"plot.py: cannot read {source}")
        part = db.Layout()
        part.read(source)
        cell = part.top_cell()
        box = cell.dbbox()
        copy = whole.create_cell(cell.name)
        copy.copy_tree(cell)
        shift = db.DCplxTrans(1.0, 0, False, -box.left, bottom - box.bottom)
        top.insert(db.DCellInstArray(copy.cell_index(), shift))
        bottom += box.height() + GAP_UM

    # kit colours, no grid or axes
    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(whole)
    view.cellview(index).cell = view.cellview(index).layout().cell("wtv_core")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-3)))
    view.save_image(target, WIDTH_PX, height)
    print(f"plot.py: wrote {target}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
