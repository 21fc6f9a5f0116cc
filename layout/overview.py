import sys

import klayout.db as db

# every drawn block side by side in one cell, for the datasheet's picture; no wiring between them
GAP = 20.0


def main(out, paths):
    overview = db.Layout()
    overview.dbu = 0.001
    top = overview.create_cell("overview")
    text = overview.layer(63, 0)
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        [cell] = source.top_cells()
        copy = overview.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
        top.shapes(text).insert(db.DText(cell.name, db.DTrans(db.DVector(x, -8.0))))
        x += box.width() + GAP
    overview.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
