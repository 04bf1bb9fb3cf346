# ----------------------------------------------------------------------------
# nofill.py   active and poly no-fill over a cell's fill block
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/nofill.py CELL.gds
#
# Magic has no GDS layer for the kit's Activ and GatPoly no-fill marks, and
# reads them back onto its active and poly planes, where they erase the
# devices' own shapes. They are therefore added to Magic's GDS here, over
# the cell's NoMetFiller (160/0) and kept 1 um clear of every Activ and
# GatPoly shape, so that Magic reads them back beside the devices and never
# over them. The kit's filler places no Activ or GatPoly tile closer than
# that to a device anyway.

import sys

import klayout.db as db

CLEAR_UM = 1.0
FILL_BLOCK = (160, 0)
DEVICES = [(1, 0), (5, 0)]
NO_FILL = [(1, 23), (5, 23)]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: nofill.py CELL.gds")
    path = arguments[0]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    block = region(layout, top, FILL_BLOCK)
    if block.is_empty():
        sys.exit(f"nofill.py: {path} has no fill block on {FILL_BLOCK[0]}/{FILL_BLOCK[1]}")
    busy = db.Region()
    for layer in DEVICES:
        busy += region(layout, top, layer)
    clear = int(round(CLEAR_UM / layout.dbu))
    free = block - busy.sized(clear)

    for layer in NO_FILL:
        top.shapes(layout.layer(*layer)).insert(free)
    layout.write(path)
    print(f"nofill.py: {path}, {free.area() * layout.dbu ** 2:.1f} um2 of Activ and GatPoly no-fill")


if __name__ == "__main__":
    main(sys.argv[1:])
