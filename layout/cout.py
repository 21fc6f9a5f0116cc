import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

# PLATES
# 12 plates of 75 x 75 um: MIM.g allows 5625 um2 a device. 101.4 pF at 1.5 fF/um2 with the edges.
SIDE = 75.0
GAP = 2.0
COLUMNS, ROWS = 4, 3
STRAP = 6.0             # TopMetal1 between top plates; cap charging currents only


def cout():
    block = Block("cout")
    pitch = SIDE + GAP
    plates = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            plates.append(mim(block, SIDE, column * pitch, row * pitch))

    # bottom plates: one Metal5 plane on VSS
    block.box("Metal5", -0.6, -0.6, (COLUMNS - 1) * pitch + SIDE + 0.6, (ROWS - 1) * pitch + SIDE + 0.6)

    # top plates: TopMetal1 straps along each row, joined by a spine on the left
    spine = -GAP - STRAP / 2
    for row in range(ROWS):
        y = row * pitch + SIDE / 2
        block.box("TopMetal1", spine - STRAP / 2, y - STRAP / 2, (COLUMNS - 1) * pitch + SIDE / 2, y + STRAP / 2)
    block.box("TopMetal1", spine - STRAP / 2, SIDE / 2 - STRAP / 2, spine + STRAP / 2,
              (ROWS - 1) * pitch + SIDE / 2 + STRAP / 2)

    block.pin("VOUT", "TopMetal1", spine, SIDE / 2)
    block.pin("VSS", "Metal5", SIDE / 2, 1.0)
    return block


if __name__ == "__main__":
    write(cout())
