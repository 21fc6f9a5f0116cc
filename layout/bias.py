import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

# R and Rd units as in ip/bias.spice, with the PCell's own bends. An odd b puts both ends on one side.
UNIT = {"w": "0.5u", "l": "27.32u", "b": "11"}
UNIT_GAP = 0.8
PITCH = 0.7             # Metal2 tracks
LINE_PITCH = 1.0        # Metal3 net lines

# rows of single-finger devices as in ip/bias.spice (name, w, l, left net, gate, right net). A left
# net other than the bulk is joined to the right strip of the device before it.
NMOS_ROW = [
    ("Mcut", 1.0, 0.13, "VSS", "EN", "rf"),
    ("Mnd", 0.5, 4.0, "VSS", "vbn", "det"),
    ("Mf", 0.5, 4.0, "VSS", "vbn", "nf"),
    ("Mv1n", 0.3, 1.0, "nf", "det", "detb"),
    ("Mv2n", 0.3, 0.13, "VSS", "detb", "bok"),
    ("Men", 0.3, 0.13, "VSS", "EN", "ni2"),
    ("Mi2", 0.15, 4.0, "ni2", "detb", "ni1"),
    ("Mi1", 0.15, 4.0, "ni1", "detb", "vbp"),
    ("Men2", 0.3, 0.13, "VSS", "EN", "enb"),
    ("Men3", 0.15, 0.13, "VSS", "enb", "enbuf"),
    ("Sn2", 0.5, 0.13, "VSS", "enb", "sn"),
    ("Sn1", 0.5, 0.13, "sn", "enb", "vbn"),
    ("Sd2", 0.5, 0.13, "VSS", "enb", "sd"),
    ("Sd1", 0.5, 0.13, "sd", "enb", "det"),
]
PMOS_ROW = [
    ("M3", 2.0, 2.0, "VIN", "vbp", "vbp"),
    ("M4", 1.55, 2.0, "VIN", "vbp", "vbn"),
    ("Mpd", 0.9, 4.0, "VIN", "y", "det"),
    ("Mv1p", 0.3, 1.0, "VIN", "det", "detb"),
    ("Mv2p", 0.6, 0.13, "VIN", "detb", "bok"),
    ("Mep", 0.3, 1.0, "VIN", "EN", "enb"),
    ("Meq", 0.3, 0.13, "VIN", "enb", "enbuf"),
    ("Sp", 1.0, 0.13, "VIN", "enbuf", "vbp"),
]
ROW_TRACKS = ["vbp", "vbn", "y", "det", "detb", "bok", "EN", "enb", "enbuf", "rf"]

# resistor row, left to right, with the nets of both ends (D is a dummy on VSS)
RESISTORS = [("D", "VSS", "VSS"), ("R1", "s", "r1"), ("Rd1", "vbp", "rd"), ("R2", "r1", "r2"),
             ("R3", "r2", "r3"), ("Rd2", "rd", "y"), ("R4", "r3", "rf"), ("D", "VSS", "VSS")]
RESISTOR_TRACKS = [("r1", "r3"), ("rd",), ("s",), ("y",), ("vbp",), ("rf",), ("vbn",)]

# matched field: M1 in the centre, the eight M2 units around it, a ring of dummies
FIELD = 5
FIELD_PITCH_X, FIELD_PITCH_Y = 3.4, 4.0
CHANNEL = {"vbn": 1.5, "y": 2.1, "s": 2.7, "VSS": 3.3}   # tracks above each field row

ARRAY_LINES = ["s", "y", "vbn", "VSS"]
ROW_LINES = ["vbp", "vbn", "y", "rf", "VIN", "EN", "det", "detb", "bok", "enb", "enbuf"]
PORTS = ["VIN", "VSS", "EN", "vbp", "vbn", "bok"]


def landing(block, x, y):
    """Metal1 pad and Via1 onto a Metal2 track."""
    block.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    block.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Lines:
    """Metal3 net lines; each Metal2 track that reaches one lands on it with a Via2."""

    def __init__(self, x, nets):
        self.x = {net: x + LINE_PITCH * i for i, net in enumerate(nets)}
        self.ys = {net: [] for net in nets}

    def track(self, block, net, y, xs):
        x = self.x[net]
        block.box("Metal2", min(xs + [x]) - 0.2, y - 0.15, max(xs + [x]) + 0.2, y + 0.15)
        block.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.ys[net].append(y)

    def draw(self, block, top):
        for net, ys in self.ys.items():
            x = self.x[net]
            high = top if net in PORTS else max(ys) + 0.2
            block.box("Metal3", x - 0.15, min(ys) - 0.2, x + 0.15, high)
            if net in PORTS:
                block.pin(net, "Metal3", x, top - 0.3)


def join(block, groups, net, y, xs):
    """A track onto the net's line in every group that has one, or a local track."""
    owners = [group for group in groups if net in group.x]
    for group in owners:
        group.track(block, net, y, xs + [owner.x[net] for owner in owners])
    if not owners:
        block.box("Metal2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)


def tie_row(block, kind, x1, x2, y):
    """Tie strip with a Metal2 track over it, joined by a Via1 every 2 um."""
    tie_strip(block, kind, x1, x2, y)
    block.box("Metal2", x1, y + 0.1, x2, y + 0.4)
    for i in range(int((x2 - x1 - 0.6) / 2.0) + 1):
        vx = x1 + 0.3 + 2.0 * i
        block.box("Via1", vx - 0.095, y + 0.155, vx + 0.095, y + 0.345)


# ROWS

def mos_row(block, kind, devices, x, tie_y, lines):
    """Devices on one tie strip; returns the row's right end and the height of its last track."""
    bulk = "VSS" if kind == "nmos" else "VIN"
    base = tie_y + 1.6
    top = base + max(max(w, 0.3) for _, w, *_ in devices)
    used = {net for _, _, _, _, gate, right in devices for net in (gate, right)}
    track_y = {net: top + 1.1 + PITCH * i for i, net in enumerate(n for n in ROW_TRACKS if n in used)}
    reach = {}
    previous = None
    for k, (name, w, l, left, gate, right) in enumerate(devices):
        strips, gates = mos(block, kind, w, l, x, base)
        first, last = strips[0], strips[-1]
        if left == bulk:
            block.box("Metal1", first.left, tie_y + 0.25, first.right, first.bottom)
        else:
            if previous is None or previous[0] != left:
                raise ValueError(f"{name}: {left} is neither the bulk nor its neighbour's right net")
            strip = previous[1]
            block.box("Metal1", strip.left, max(strip.bottom, first.bottom), first.right, min(strip.top, first.top))
        # gate bar over the channel, contacted above the left strip
        gx = first.center().x
        bar = base + max(w, 0.3) + 0.2
        block.box("GatPoly", gx - 0.15, bar, gates[-1].right, bar + 0.3)
        for poly in gates:
            block.box("GatPoly", poly.left, poly.top - 0.05, poly.right, bar + 0.3)
        block.box("Cont", gx - 0.08, bar + 0.07, gx + 0.08, bar + 0.23)
        block.box("Metal1", gx - 0.15, bar + 0.02, gx + 0.15, bar + 0.28)
        ends = [(gate, gx, bar + 0.15, 0.08)]
        if k + 1 == len(devices) or devices[k + 1][3] != right:
            ends.append((right, last.center().x, last.top, (last.right - last.left) / 2))
        for net, cx, cy, half in ends:
            ty = track_y[net]
            block.box("Metal1", cx - half, cy, cx + half, ty)
            landing(block, cx, ty)
            reach.setdefault(net, []).append(cx)
        previous = (right, last)
        x = last.right + 1.0
    for net, xs in reach.items():
        lines.track(block, net, track_y[net], xs)
    return x - 0.5, max(track_y[net] for net in reach)


def field(block, x0, tie_y, lines):
    """The 5 x 5 field of 1/2 um NMOS; returns the height of its top tie."""
    base0 = tie_y + 1.6
    right = x0 + (FIELD - 1) * FIELD_PITCH_X + 2.68
    top_tie = base0 + (FIELD - 1) * FIELD_PITCH_Y + CHANNEL["VSS"] - 0.25
    reach = {}
    for r in range(FIELD):
        base = base0 + r * FIELD_PITCH_Y
        for c in range(FIELD):
            strips, gates = mos(block, "nmos", 1.0, 2.0, x0 + c * FIELD_PITCH_X, base)
            source, drain = strips
            gx, gy = gate_contact(block, gates[0])
            inner = 0 < r < FIELD - 1 and 0 < c < FIELD - 1
            centre = r == c == FIELD // 2
            nets = {"source": "VSS", "drain": "VSS", "gate": "VSS"}
            if inner:
                nets = {"source": "VSS" if centre else "s", "drain": "vbn" if centre else "y", "gate": "vbn"}

            # source down into the channel below, drain and gate up into the one above
            ends = [(nets["drain"], drain.center().x, drain.top, 0.08, base + CHANNEL[nets["drain"]]),
                    (nets["gate"], gx, gy, 0.15, base + CHANNEL[nets["gate"]])]
            if r == 0:
                block.box("Metal1", source.left, tie_y + 0.25, source.right, source.bottom)
            else:
                ty = base - FIELD_PITCH_Y + CHANNEL[nets["source"]]
                ends.append((nets["source"], source.center().x, source.bottom, 0.08, ty))
            for net, x, y, half, ty in ends:
                block.box("Metal1", x - half, min(y, ty), x + half, max(y, ty))
                if ty < top_tie:
                    landing(block, x, ty)
                    reach.setdefault((net, ty), []).append(x)
    for (net, ty), xs in reach.items():
        lines.track(block, net, ty, xs)
    tie_row(block, "nmos", x0 - 0.5, right + 0.5, top_tie)
    lines.track(block, "VSS", top_tie + 0.25, [x0 - 0.5])
    return top_tie + 0.5


def resistor_row(block, x0, tie_y, groups):
    """The units bent by the PCell, ends up, under a channel of Metal2 tracks; returns its right end."""
    unit = pcell("rppd", **UNIT)
    box = unit.dbbox()
    track_y = {}
    for i, nets in enumerate(reversed(RESISTOR_TRACKS)):
        for net in nets:
            track_y[net] = tie_y - 0.6 - PITCH * i
    bottom_track = min(track_y.values())
    ends = []
    x = x0
    for _, left, right in RESISTORS:
        trans = block.place(unit, x + box.right, bottom_track - 0.75 + box.bottom, 180)
        pads = shapes(unit, "Metal1", trans)
        ends.append(((left, pads[0]), (right, pads[1])))
        x += box.width() + UNIT_GAP
    right_end = x - UNIT_GAP

    # R2 and R3 joined end to end; every other end up to its track, the dummies' to the tie
    reach = {}
    for pair in ends:
        for net, pad in pair:
            if net == "r2":
                continue
            cx = pad.center().x
            ty = tie_y + 0.25 if net == "VSS" else track_y[net]
            block.box("Metal1", cx - 0.15, pad.bottom, cx + 0.15, ty)
            if net != "VSS":
                landing(block, cx, ty)
                reach.setdefault(net, []).append(cx)
    r2 = [pad for pair in ends for net, pad in pair if net == "r2"]
    block.box("Metal1", r2[0].left, r2[0].bottom, r2[1].right, r2[0].top)
    for net, xs in reach.items():
        join(block, groups, net, track_y[net], xs)
    join(block, groups, "vbn", track_y["vbn"], [])
    return right_end


# BIAS

def bias():
    block = Block("bias")
    field_x = 0.3
    field_right = field_x + (FIELD - 1) * FIELD_PITCH_X + 2.68
    left = Lines(field_right + 1.2, ARRAY_LINES)
    right = Lines(left.x[ARRAY_LINES[-1]] + 1.2, ROW_LINES)
    row_x = right.x[ROW_LINES[-1]] + 1.5

    # VSS tie under the field and the NMOS row, over the resistor channel
    tie_y = 0.0
    field_top = field(block, field_x, tie_y, left)
    nmos_right, nmos_top = mos_row(block, "nmos", NMOS_ROW, row_x, tie_y, right)
    well_y = nmos_top + 1.5
    pmos_right, pmos_top = mos_row(block, "pmos", PMOS_ROW, row_x, well_y + 0.5, right)
    tie_row(block, "pmos", row_x - 0.5, pmos_right, well_y + 0.5)
    right.track(block, "VIN", well_y + 0.75, [row_x])
    well_top = well_y + 0.5 + 1.6 + max(w for _, w, *_ in PMOS_ROW) + 0.5
    block.box("NWell", row_x - 1.0, well_y, pmos_right + 0.5, well_top)

    resistor_right = resistor_row(block, 0.0, tie_y, (left, right))
    edge = max(nmos_right, resistor_right) + 0.5
    tie_row(block, "nmos", -0.5, edge, tie_y)
    left.track(block, "VSS", tie_y + 0.25, [])

    top = max(field_top, pmos_top) + 1.0
    left.draw(block, top)
    right.draw(block, top)
    return block


if __name__ == "__main__":
    write(bias())
