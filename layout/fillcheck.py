# ----------------------------------------------------------------------------
# fillcheck.py   kit filler on a sealed copy of a cell
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/fillcheck.py CELL.gds WORKDIR
#
# The kit's filler fills only inside an EdgeSeal ring, so a copy of the cell
# gets a ring 10 um outside its extent. The filler then runs in KLayout's
# batch mode, and the fill it placed inside the cell's fill block (160/0)
# is printed by layer. Any fill inside the block fails, as do a cell
# without a fill block and a filler that writes nothing.

import os
import subprocess
import sys

import klayout.db as db

from nofill import region

EDGE_SEAL = (39, 0)
FILL_BLOCK = (160, 0)
FILLERS = [("Activ", (1, 22)), ("GatPoly", (5, 22)), ("Metal1", (8, 22)),
           ("Metal2", (10, 22)), ("Metal3", (30, 22)), ("Metal4", (50, 22)),
           ("Metal5", (67, 22)), ("TopMetal1", (126, 22))]


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: fillcheck.py CELL.gds WORKDIR")
    path, work = arguments
    os.makedirs(work, exist_ok=True)
    name = os.path.splitext(os.path.basename(path))[0]
    sealed = os.path.join(work, f"{name}_sealed.gds")
    filled = os.path.join(work, f"{name}_filled.gds")

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    name = top.name
    inner = top.bbox().enlarged(int(10 / layout.dbu), int(10 / layout.dbu))
    ring = db.Region(inner.enlarged(int(2 / layout.dbu), int(2 / layout.dbu))) - db.Region(inner)
    top.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    layout.write(sealed)

    if os.path.exists(filled):
        os.remove(filled)
    filler = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "scripts", "filler.py")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["klayout", "-n", "sg13g2", "-zz", "-r", filler,
                    "-rd", f"output_file={filled}", sealed],
                   check=True, env=environment, stdout=subprocess.DEVNULL)
    if not os.path.exists(filled):
        sys.exit(f"fillcheck.py: the filler wrote no {filled}")

    result = db.Layout()
    result.read(filled)
    cell = result.cell(name)
    if cell is None:
        sys.exit(f"fillcheck.py: {filled} has no cell {name}")
    block = region(result, cell, FILL_BLOCK)
    if block.is_empty():
        sys.exit(f"fillcheck.py: {name} has no fill block")
    print(f"{name}: fill placed by the kit's filler, um2 (inside the fill block of {block.area() * result.dbu ** 2:.1f} um2 / in all)")
    placed = []
    for label, layer in FILLERS:
        fill = region(result, cell, layer)
        inside = (fill & block).area() * result.dbu ** 2
        print(f"  {label:<10} {inside:8.1f} / {fill.area() * result.dbu ** 2:8.1f}")
        if inside > 0:
            placed.append(label)
    if placed:
        sys.exit(f"fillcheck.py: fill under the block of {name}: {', '.join(placed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
