"""Add EXTBlock (111/0) over every rppd body that Magic wrote: the kit's rule decks find the
resistor through it, and Magic's GDS output has no such layer. The marker copies the body's
SalBlock (28/0), as the kit's own rppd cell draws it.

    $PYTHON_EXE layout/extblock.py build/layout/NAME.gds
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    salblock = layout.find_layer(*SALBLOCK)
    if polyres is None or salblock is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        for shape in cell.shapes(salblock).each():
            cell.shapes(extblock).insert(shape)
        marked += 1
    layout.write(path)
    print("extblock: %d resistor cells marked in %s" % (marked, path))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
