import os
import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
    "NWell": (31, 0), "pSD": (14, 0), "MIM": (36, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25), "Metal4.text": (50, 25),
    "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def layer(name):
    return layout.layer(*LAYERS[name])


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


# DRAWING HELPERS

class Block:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = {}

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, x1, y1, x2, y2, width):
        # a straight horizontal or vertical wire from centre to centre, square ends
        h = width / 2
        if y1 == y2:
            self.box(name, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        else:
            self.box(name, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)

    def via(self, x, y, lower, upper, columns=1, rows=1):
        # cut 0.19, pitch 0.48; pads 0.38 so that a lone pad meets the minimum area
        for level in range(METALS.index(lower), METALS.index(upper)):
            for i in range(columns):
                for j in range(rows):
                    cx, cy = x + (i - (columns - 1) / 2) * 0.48, y + (j - (rows - 1) / 2) * 0.48
                    self.box(VIAS[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
            half_x, half_y = 0.19 + (columns - 1) * 0.24, 0.19 + (rows - 1) * 0.24
            for metal in METALS[level:level + 2]:
                self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1, rotation, mirror, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def pin(self, net, metal, x, y):
        self.pins[net] = (metal, x, y)


def shapes(cell, name, trans=db.DCplxTrans()):
    """Boxes of one layer of a placed cell, in the parent's coordinates, left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    region.merge()
    boxes = [(db.DCplxTrans(layout.dbu) * box).transformed(trans) for box in
             (polygon.bbox() for polygon in region.each())]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def mos(block, kind, w, l, x, y, ng=1):
    """Places a MOS with its channel width along y; returns its S/D strips and gate boxes."""
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    trans = block.place(device, x, y)
    strips = [box for box in shapes(device, "Metal1", trans) if box.height() > 0.5 * w / ng]
    gates = [box for box in shapes(device, "GatPoly", trans)]
    return strips, gates


def gate_contact(block, gate, top=True, lift=0.32):
    """Poly pad with one contact above (or below) a gate; returns the pad centre."""
    x = gate.center().x
    y = gate.top + lift if top else gate.bottom - lift
    half = max(0.15, gate.width() / 2)
    block.box("GatPoly", gate.left, gate.top if top else gate.bottom, gate.right, y)
    block.box("GatPoly", x - half, y - 0.15, x + half, y + 0.15)
    block.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    block.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    return x, y


def ntap(block, x1, y1, x2, y2, along="x"):
    """N-well tie of Activ, a row of contacts along x (or a column along y) and Metal1; no nBuLay,
    which would make a pnp of nearby P+."""
    block.box("Activ", x1, y1, x2, y2)
    block.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    low, high = (x1, x2) if along == "x" else (y1, y2)
    count = int((high - low - 0.3) / 0.36) + 1
    start = (low + high) / 2 - (count - 1) * 0.18
    for i in range(count):
        if along == "x":
            cx, cy = start + 0.36 * i, (y1 + y2) / 2
        else:
            cx, cy = (x1 + x2) / 2, start + 0.36 * i
        block.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# MIM HELPERS

def mim(block, side, x, y):
    """A square cap_cmim of the given side; returns the boxes of its MIM and Metal5 plate."""
    cap = pcell("cmim", w=f"{side}u", l=f"{side}u")
    trans = block.place(cap, x, y)
    return shapes(cap, "MIM", trans)[0], shapes(cap, "Metal5", trans)[0]


def top_plate_exit(block, x1, x2, y, tx):
    """TopMetal1 from the top plate out to tx, then TopVia1 down to a Metal5 island at (tx, y)."""
    block.box("TopMetal1", x1, y - 2.0, x2, y + 2.0)
    block.box("Metal5", tx - 1.2, y - 1.2, tx + 1.2, y + 1.2)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            block.box("TopVia1", tx + dx - 0.21, y + dy - 0.21, tx + dx + 0.21, y + dy + 0.21)


def bottom_plate_vias(block, x1, x2, y):
    """A row of Via4 from the Metal5 bottom plate to a Metal4 strip."""
    block.box("Metal4", x1 - 0.4, y - 0.4, x2 + 0.4, y + 0.4)
    x = x1
    while x <= x2:
        block.box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        x += 1.0


def tie_strip(block, kind, x1, x2, y):
    """A substrate (ptap) or well (ntap) tie along a row, 0.5 um of Activ with a row of contacts."""
    if kind == "nmos":
        block.box("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.6)
    ntap(block, x1, y, x2, y + 0.5)


def path(block, metal, points, width=0.4):
    """Straight wire segments through the given corners."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        block.wire(metal, x1, y1, x2, y2, width)



# DEVICE ROWS

RESISTORS = ("rppd", "rhigh")
SEGMENT_PITCH = 1.6


def series_resistor(block, model, w, l, segments, x, y):
    """Straight segments of l / segments, lying along x and stacked upwards, joined end to end on
    alternate sides; returns the Metal1 of the first end (bottom left) and of the last end."""
    piece = pcell(model, w=f"{w}u", l=f"{l / segments:.3f}u", b="0")
    ends = []
    for k in range(segments):
        trans = block.place(piece, x + 0.7, y + w + 0.2 + k * SEGMENT_PITCH, 270)
        ends.append(shapes(piece, "Metal1", trans))
    for k in range(segments - 1):
        side = 1 if k % 2 == 0 else 0
        lower, upper = ends[k][side], ends[k + 1][side]
        block.box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
    last = ends[-1][1 if (segments - 1) % 2 == 0 else 0]
    return ends[0][0], last


def device_rows(name, table, rows, ports):
    """Rows of devices from a table of (name, model, w, l, ng, m, drain, gate, source, bulk), each
    net on a Metal3 line at the left, joined to Metal2 tracks above and below each row."""
    block = Block(name)
    devices = {entry[0]: entry for entry in table}
    nets = []
    for entry in table:
        for net in entry[6:10]:
            if net is not None and net not in nets:
                nets.append(net)
    for net in ports:
        if net not in nets:
            nets.append(net)
    line_x = {net: -1.0 - 1.0 * i for i, net in enumerate(nets)}
    tracks = {}          # net -> track heights
    pitch = 0.9          # track pitch: 0.6 um of space keeps the coupling of n1 to its neighbours low

    # unit segments of the matched rows
    letters = {}
    for _, spec in rows:
        if isinstance(spec, tuple):
            for letter in spec[0].split():
                if letter != "D":
                    name = spec[1][letter]
                    letters[name] = letters.get(name, 0) + 1

    y = 0.0
    previous = None
    for bulk, spec in rows:
        if isinstance(spec, tuple):
            row = []
            for letter in spec[0].split():
                if letter == "D":
                    kind = "nmos" if bulk == "VSS" else "pmos"
                    unit = devices[spec[1]["A"]]
                    count = letters[unit[0]]
                    row.append((kind, unit[2] * unit[5] / count, unit[3], 1, bulk, bulk, bulk))
                else:
                    unit = devices[spec[1][letter]]
                    count = letters[unit[0]]
                    row.append((unit[1], unit[2] * unit[5] / count, unit[3], 1, unit[6], unit[7], unit[8]))
        else:
            row = [(devices[name][1], devices[name][2] * devices[name][5], devices[name][3],
                    devices[name][4] * devices[name][5], *devices[name][6:9]) for name in spec]
        for name in (spec if isinstance(spec, list) else spec[1].values()):
            if devices[name][9] != bulk:
                raise ValueError(f"{name} has its bulk on {devices[name][9]}, but its row is on {bulk}")
        kind = "pmos" if row[0][0] == "pmos" else "nmos"
        if previous is not None and previous != (bulk, kind):
            y += 2.0
        previous = (bulk, kind)

        # source channel: the tie strip under the bulk track, then one track per source net
        # (a resistor takes its first end from below and its second from above)
        below = [bulk] + [net for net in dict.fromkeys(entry[4] if entry[0] in RESISTORS else entry[6] for entry in row)
                          if net != bulk]
        # drain channel: drain and gate nets
        above = list(dict.fromkeys(net for entry in row for net in
                                   ((entry[6],) if entry[0] in RESISTORS else (entry[4], entry[5]))))
        tie_y = y
        track_below = {net: tie_y + 0.25 + pitch * i for i, net in enumerate(below)}
        base = tie_y + 0.25 + pitch * len(below) + 0.5
        finger = max(entry[3] * SEGMENT_PITCH if entry[0] in RESISTORS else entry[1] / entry[3] for entry in row)
        track_above = {net: base + finger + 1.1 + pitch * i for i, net in enumerate(above)}
        reach = {}           # (net, y) -> right end of its track
        x = 0.0
        for model, w, l, ng, drain_net, gate_net, source_net in row:
            if model in RESISTORS:
                ends = series_resistor(block, model, w, l, ng, x, base)
                for end, net, ty in ((ends[0], drain_net, track_below[drain_net]),
                                     (ends[1], source_net, track_above[source_net])):
                    cx = end.center().x
                    block.box("Metal1", end.left, min(ty, end.bottom), end.right, max(ty, end.top))
                    block.box("Metal1", cx - 0.145, ty - 0.145, cx + 0.145, ty + 0.145)
                    block.box("Via1", cx - 0.095, ty - 0.095, cx + 0.095, ty + 0.095)
                    reach[(net, ty)] = max(reach.get((net, ty), 0.0), cx + 0.2)
                x += 0.7 + l / ng + 1.5
                continue
            strips, gates = mos(block, model, w, l, x, base, ng=ng)
            finger_w = w / ng
            for i, strip in enumerate(strips):
                cx = strip.center().x
                if i % 2 == 0 and source_net == bulk:
                    # straight onto the tie strip, which is joined to the bulk track
                    block.box("Metal1", strip.left, tie_y + 0.25, strip.right, strip.bottom)
                    continue
                if i % 2 == 0:
                    ty = track_below[source_net]
                    block.box("Metal1", strip.left, ty, strip.right, strip.bottom)
                    reach[(source_net, ty)] = max(reach.get((source_net, ty), 0.0), cx + 0.2)
                else:
                    ty = track_above[drain_net]
                    block.box("Metal1", strip.left, strip.top, strip.right, ty)
                    reach[(drain_net, ty)] = max(reach.get((drain_net, ty), 0.0), cx + 0.2)
                block.box("Metal1", cx - 0.145, ty - 0.145, cx + 0.145, ty + 0.145)
                block.box("Via1", cx - 0.095, ty - 0.095, cx + 0.095, ty + 0.095)
            # gate bar above the fingers, contacted above the first source strip
            gx = strips[0].center().x
            bar = base + max(finger_w, 0.3)    # narrow devices widen their S/D Activ for contacts
            block.box("GatPoly", gx - 0.15, bar + 0.2, gates[-1].right, bar + 0.5)
            for gate in gates:
                block.box("GatPoly", gate.left, gate.top - 0.05, gate.right, bar + 0.5)
            block.box("Cont", gx - 0.08, bar + 0.27, gx + 0.08, bar + 0.43)
            ty = track_above[gate_net]
            reach[(gate_net, ty)] = max(reach.get((gate_net, ty), 0.0), gx + 0.2)
            block.box("Metal1", gx - 0.15, bar + 0.22, gx + 0.15, bar + 0.48)
            block.box("Metal1", gx - 0.08, bar + 0.35, gx + 0.08, ty)
            block.box("Metal1", gx - 0.145, ty - 0.145, gx + 0.145, ty + 0.145)
            block.box("Via1", gx - 0.095, ty - 0.095, gx + 0.095, ty + 0.095)
            x = strips[-1].right + 1.0
        right = x - 0.5
        tie_strip(block, kind, 0.0, right, tie_y)
        for i in range(int((right - 0.6) / 2.0) + 1):
            vx = 0.3 + 2.0 * i
            block.box("Via1", vx - 0.095, tie_y + 0.155, vx + 0.095, tie_y + 0.345)
        for net, ty in list(track_below.items()) + list(track_above.items()):
            tracks.setdefault(net, []).append(ty)
            end = right if net == bulk and ty == tie_y + 0.25 else reach[(net, ty)]
            block.box("Metal2", line_x[net] - 0.19, ty - 0.15, end, ty + 0.15)
            block.box("Via2", line_x[net] - 0.095, ty - 0.095, line_x[net] + 0.095, ty + 0.095)
        top = track_above[above[-1]] + pitch
        if kind == "pmos":
            block.box("NWell", -0.5, tie_y - 0.5, right + 0.5, base + finger + 0.5)
        y = top
    for net in nets:
        ys = tracks.get(net, [])
        low, high = (min(ys), max(ys)) if ys else (0.0, 0.0)
        block.box("Metal3", line_x[net] - 0.15, low - 0.2, line_x[net] + 0.15, max(high, y) + 0.2)
        if net in ports:
            block.pin(net, "Metal3", line_x[net], max(high, y))
    block.lines = line_x
    return block


def label(block, net, metal, x, y):
    """Port label on metal in the block's own cell."""
    block.cell.shapes(layer(metal + ".text")).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def write(block):
    """The block alone as build/gds/CELL.gds; its pins become port labels."""
    for net, (metal, x, y) in block.pins.items():
        label(block, net, metal, x, y)
    out = f"build/gds/{block.cell.name}.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(block.cell.cell_index())
    layout.write(out, options)
