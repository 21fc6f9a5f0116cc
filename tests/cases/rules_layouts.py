import klayout.db as db

# SG13G2 LAYERS
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


# SHAPES (um)

def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


def line(layer, x1, y1, x2, y2):
    return [(layer, x1, y1, x2, y2)]


# Each rule needs something to judge, so every case carries the other rule's part far away:
# an N+ area abutting its tie (2 um at the far edge) and a lone wide Metal5 line.
BASE_LATCHUP = nplus(-60, -60, -58, -58) + tie(-58, -60, -56, -58)
BASE_WIDE = line("Metal5", -60, 60, -50, 61)


def latchup_case(*shapes):
    return [shape for group in shapes for shape in group] + BASE_WIDE


def wide_case(*shapes):
    return [shape for group in shapes for shape in group] + BASE_LATCHUP


def spaced_pair(layer, width, space, run, x=0.0, y=0.0):
    """A wide line and a 0.3 um neighbour above it, overlapping over run."""
    return (line(layer, x, y, x + run, y + width)
            + line(layer, x, y + width + space, x + run, y + width + space + 0.3))


# WRITING

def write(path, cells, instances=(), dbu=0.001):
    """cells maps a cell name to its shapes; instances are (parent, child, dx, dy) in um."""
    layout = db.Layout()
    layout.dbu = dbu
    indices = {name: layout.layer(*number) for name, number in LAYERS.items()}
    made = {name: layout.create_cell(name) for name in cells}
    for name, shapes in cells.items():
        for layer, x1, y1, x2, y2 in shapes:
            made[name].shapes(indices[layer]).insert(db.DBox(x1, y1, x2, y2))
    for parent, child, dx, dy in instances:
        transform = db.DCplxTrans(1.0, 0.0, False, dx, dy)
        made[parent].insert(db.DCellInstArray(made[child].cell_index(), transform))
    layout.write(str(path))
    return path


def write_top(path, shapes):
    return write(path, {"top": shapes})
