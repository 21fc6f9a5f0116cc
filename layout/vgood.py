import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

# name, model, w, l, ng, m, drain, gate, source, bulk: as in ip/vgood.spice
VGOOD_DEVICES = [
    ("XMa",   "nmos", 4.0, 2.0,  1, 1, "d1",    "tap",   "cs",  "VSS"),
    ("XMb",   "nmos", 4.0, 2.0,  1, 1, "o1",    "VREF",  "cs",  "VSS"),
    ("XMt",   "nmos", 0.75, 8.0,  1, 1, "cs",    "vbn",   "te",  "VSS"),
    ("XMte",  "nmos", 0.5, 0.13, 1, 1, "te",    "en",    "VSS", "VSS"),
    ("XMcs",  "nmos", 0.5, 6.0,  1, 1, "o2",    "vbn",   "ce",  "VSS"),
    ("XMce",  "nmos", 0.5, 0.13, 1, 1, "ce",    "en",    "VSS", "VSS"),
    ("XMh",   "nmos", 0.3, 0.13, 1, 1, "nh",    "o2",    "nb",  "VSS"),
    ("XMen",  "nmos", 0.5, 0.13, 1, 1, "nb",    "en",    "VSS", "VSS"),
    ("XMon",  "nmos", 0.15, 1.0, 1, 1, "vok",   "o2",    "VSS", "VSS"),
    ("XMen2", "nmos", 0.3, 0.13, 1, 1, "enb",   "en",    "VSS", "VSS"),
    ("XMen3", "nmos", 0.15, 0.13, 1, 1, "enbuf", "enb",  "VSS", "VSS"),
    ("XMla",  "pmos", 2.0, 2.0,  1, 1, "d1",    "d1",    "VIN", "VIN"),
    ("XMlb",  "pmos", 2.0, 2.0,  1, 1, "o1",    "d1",    "VIN", "VIN"),
    ("XMs",   "pmos", 1.0, 1.0,  1, 1, "o2",    "o1",    "VIN", "VIN"),
    ("XMpu",  "pmos", 0.3, 0.13, 1, 1, "o2",    "enbuf", "VIN", "VIN"),
    ("XMop",  "pmos", 0.3, 1.0,  1, 1, "vok",   "o2",    "VIN", "VIN"),
    ("XMep",  "pmos", 0.3, 1.0,  1, 1, "enb",   "en",    "VIN", "VIN"),
    ("XMeq",  "pmos", 0.3, 0.13, 1, 1, "enbuf", "enb",   "VIN", "VIN"),
    ("XMd1",  "pmos", 0.15, 95.0, 1, 1, "u1",   "enb",   "VIN", "VIN"),
    ("XMd2",  "pmos", 0.15, 95.0, 1, 1, "u2",   "enb",   "u1",  "VIN"),
    ("XMd3",  "pmos", 0.15, 95.0, 1, 1, "u3",   "enb",   "u2",  "VIN"),
    ("XMd4",  "pmos", 0.15, 95.0, 1, 1, "u4",   "enb",   "u3",  "VIN"),
    ("XMd5",  "pmos", 0.15, 95.0, 1, 1, "u5",   "enb",   "u4",  "VIN"),
    ("XMd6",  "pmos", 0.15, 95.0, 1, 1, "o2",   "enb",   "u5",  "VIN"),
]

# rows, bottom to top: the input pair common-centroid in two units a side with end dummies; the
# bias-free pull-up Md two devices a row
VGOOD_ROWS = [
    ("VSS", ("D A B B A D", {"A": "XMa", "B": "XMb"})),
    ("VSS", ["XMt", "XMte", "XMcs", "XMce", "XMh", "XMen", "XMon", "XMen2", "XMen3"]),
    ("VIN", ("D A B B A D", {"A": "XMla", "B": "XMlb"})),
    ("VIN", ["XMs", "XMpu", "XMop", "XMep", "XMeq"]),
    ("VIN", ["XMd1", "XMd2"]),
    ("VIN", ["XMd3", "XMd4"]),
    ("VIN", ["XMd5", "XMd6"]),
]
VGOOD_PORTS = ["VIN", "VSS", "VREF", "en", "vbn", "vok"]

# DIVIDER
# Rt (T, 12 units) and Rb1 (B, 10 units) interleaved about the row's centre, so that a gradient
# moves both legs alike; the hysteresis piece (H) and the end dummies (D) outside them.
UNIT = {"w": "0.5u", "l": "37u", "b": "9"}
HYSTERESIS = {"w": "0.5u", "l": "37u", "b": "1"}
HALF = "T B T B T T B T B T B".split()
ORDER = ["D"] + HALF + HALF[::-1] + ["H", "D"]
PITCH = 8.0
TRACK_PITCH = 0.9


def divider_nets():
    """Both ends of each unit, in row order, as the schematic chains them."""
    chain_t = ["VIN"] + [f"t{k}" for k in range(1, 12)] + ["tap"]
    chain_b = ["tap"] + [f"b{k}" for k in range(1, 10)] + ["nh"]
    count = {"T": 0, "B": 0}
    ends = []
    for kind in ORDER:
        if kind == "D":
            ends.append(("VSS", "VSS"))
        elif kind == "H":
            ends.append(("nh", "nb"))
        else:
            chain = chain_t if kind == "T" else chain_b
            k = count[kind]
            ends.append((chain[k], chain[k + 1]))
            count[kind] += 1
    return ends


def vgood():
    block = device_rows("vgood", VGOOD_DEVICES, VGOOD_ROWS, VGOOD_PORTS)
    unit = pcell("rhigh", **UNIT)
    hysteresis = pcell("rhigh", **HYSTERESIS)
    ends = divider_nets()
    nets = list(dict.fromkeys(net for pair in ends for net in pair))
    row_y = -4.0 - 40.0
    track = {net: row_y - 1.2 - TRACK_PITCH * i for i, net in enumerate(nets)}
    reach = {}
    for k, kind in enumerate(ORDER):
        piece = hysteresis if kind == "H" else unit
        trans = block.place(piece, k * PITCH, row_y)
        for terminal, net in zip(shapes(piece, "Metal1", trans), ends[k]):
            x, y = terminal.center().x, track[net]
            block.box("Metal1", terminal.left, y, terminal.right, terminal.top)
            block.box("Metal1", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
            block.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))

    # tracks; the nets that leave the divider run on to their Metal3 lines at the left
    top = block.cell.dbbox().top
    for net, (low, high) in reach.items():
        low -= 0.19
        y = track[net]
        if net in block.lines:
            line = block.lines[net]
            block.box("Metal3", line - 0.15, y - 0.2, line + 0.15, top)
            block.box("Via2", line - 0.095, y - 0.095, line + 0.095, y + 0.095)
            low = line - 0.19
        block.box("Metal2", low, y - 0.15, high + 0.19, y + 0.15)

    # substrate ties along the divider
    tie_strip(block, "nmos", 0.0, len(ORDER) * PITCH - 1.0, row_y + 40.0)
    speed_up_caps(block, len(ORDER) * PITCH + 2.0, row_y, track, reach)
    return block


# SPEED-UP CAPACITORS
# Ct (top plate tap, bottom plate VIN) and Cb (top plate tap, bottom plate nb) right of the divider,
# as ip/vgood.spice sizes them; both top plates leave on TopMetal1 to one exit between the plates.
CT_SIDE = 25.0
CB_SIDE = 23.0


def speed_up_caps(block, x, y, track, divider):
    ct, ct_plate = mim(block, CT_SIDE, x, y)
    exit_x = ct_plate.right + 2.6
    cb, cb_plate = mim(block, CB_SIDE, exit_x + 2.6 + 0.6, y)
    cy = y + CT_SIDE / 2
    top_plate_exit(block, ct.right - 8.0, exit_x + 1.3, cy, exit_x)
    top_plate_exit(block, exit_x - 1.3, cb.left + 8.0, cy, exit_x)
    block.via(exit_x, cy, "Metal3", "Metal5", 2, 2)
    block.box("Metal3", exit_x - 0.4, track["tap"] - 0.4, exit_x + 0.4, cy)
    block.via(exit_x, track["tap"], "Metal2", "Metal3")
    reach = {"tap": exit_x}

    # bottom plates down to their tracks on Metal4
    for cap, net, stub in ((ct, "VIN", ct.left + 2.0), (cb, "nb", cb.right - 2.0)):
        bottom_plate_vias(block, cap.left + 1.0, cap.right - 1.0, cap.bottom + 1.0)
        block.box("Metal4", stub - 0.4, track[net] - 0.4, stub + 0.4, cap.bottom + 1.0)
        block.via(stub, track[net], "Metal2", "Metal4")
        reach[net] = stub
    for net, far in reach.items():
        block.box("Metal2", divider[net][1], track[net] - 0.15, far, track[net] + 0.15)


if __name__ == "__main__":
    write(vgood())
