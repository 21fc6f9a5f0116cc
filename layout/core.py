import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

OUT = "build/gds/core.gds"


# TRIM DAC

def trimdac():
    block = Block("trimdac")
    unit_w, unit_l = 1.0, 4.0
    pitch_x = 5.4
    columns = 10
    tracks = [f"d{k}" for k in range(6)]

    # common-centroid map of the 8 x 8 unit field: point-symmetric pairs, centre first
    pairs = sorted({tuple(sorted([(i, j), (7 - i, 7 - j)])) for i in range(8) for j in range(8)},
                   key=lambda pair: ((pair[0][0] - 3.5) ** 2 + (pair[0][1] - 3.5) ** 2, pair))
    spare = ((3, 0), (4, 7))
    pairs.remove(spare)
    field = {spare[0]: 0, spare[1]: None}   # bit 0 and one dummy, at the ends of two rows
    checker = [pair for pair in pairs if sum(pair[0]) % 2 == 0]
    rest = [pair for pair in pairs if sum(pair[0]) % 2 == 1]
    for a, b in checker:
        field[a] = field[b] = 5
    bits = [1] + [2] * 2 + [3] * 4 + [4] * 8
    for (a, b), bit in zip(rest, bits):
        field[a] = field[b] = bit

    # rows, bottom to top: ties, a dummy row, 130 reference units, the DAC field, a dummy row
    rows = [("tie", None)] + [("dummy", None)] + [("ref", None)] * 7 + [("tie", None)] \
        + [("ref", None)] * 6 + [("tie", None)] + [("dac", j) for j in range(4)] + [("tie", None)] \
        + [("dac", j) for j in range(4, 8)] + [("dummy", None)] + [("tie", None)]
    height = {"tie": 2.0, "dummy": 2.4, "ref": 3.4, "dac": 6.8}
    right = (columns - 1) * pitch_x + 4.68
    lines_x = right + 1.0                   # the d_k lines on Metal3
    spine_x = -1.6                          # gref on Metal2
    vin_x = right + 0.5                     # VIN on Metal1
    y = 0.0
    track_y = {}
    for kind, row in rows:
        if kind == "tie":
            ntap(block, -1.0, y + 0.75, vin_x + 0.15, y + 1.25)
            y += height[kind]
            continue
        bus = y + 0.75
        block.box("Metal1", -1.0, bus - 0.15, vin_x + 0.15, bus + 0.15)
        base = y + 1.65
        active = []
        for c in range(columns):
            x = c * pitch_x
            strips, gates = mos(block, "pmos", unit_w, unit_l, x, base)
            source, drain = strips
            block.box("Metal1", source.left, bus, source.right, source.bottom)
            if kind == "dac" and 1 <= c <= 8:
                bit = field[(row, c - 1)]
            elif kind == "ref":
                bit = "gref"
            else:
                bit = None
            if bit is None:
                # dummy: gate, source and drain all on VIN
                block.box("Metal1", drain.left, bus, drain.right, drain.bottom)
                gate_contact(block, gates[0], top=False, lift=0.22)
                block.box("Metal1", source.left, base - 0.55, drain.right, base - 0.25)
                continue
            active.append(gates[0])
            if bit == "gref":
                block.box("Metal1", drain.left, drain.top, drain.right, base + 2.0)
            else:
                ty = base + 2.1 + 0.6 * bit
                block.box("Metal1", drain.left, drain.top, drain.right, ty + 0.145)
                block.box("Metal1", drain.center().x - 0.145, ty - 0.145, drain.center().x + 0.145, ty + 0.145)
                block.box("Via1", drain.center().x - 0.095, ty - 0.095, drain.center().x + 0.095, ty + 0.095)
        # gate bar over the active units, contacted to the gref spine
        if active:
            first = active[0].left
            if first < 1.0:
                block.box("GatPoly", spine_x - 0.2, base + 1.1, active[-1].right, base + 1.45)
                contact_y = base + 1.275
            else:
                pad_x = first - 0.7
                block.box("GatPoly", pad_x - 0.15, base + 1.1, active[-1].right, base + 1.45)
                block.box("GatPoly", pad_x - 0.15, base + 1.1, pad_x + 0.15, base + 1.5)
                block.box("Cont", pad_x - 0.08, base + 1.27, pad_x + 0.08, base + 1.43)
                contact_y = base + 1.35
                block.box("Metal1", spine_x - 0.19, contact_y - 0.15, pad_x + 0.15, contact_y + 0.15)
            if first < 1.0:
                block.box("Cont", spine_x - 0.08, contact_y - 0.08, spine_x + 0.08, contact_y + 0.08)
            block.box("Metal1", spine_x - 0.19, contact_y - 0.19, spine_x + 0.19, contact_y + 0.19)
            block.box("Via1", spine_x - 0.095, contact_y - 0.095, spine_x + 0.095, contact_y + 0.095)
        if kind == "ref":
            block.box("Metal1", spine_x - 0.19, base + 1.7, right - 0.07, base + 2.0)
            block.box("Via1", spine_x - 0.095, base + 1.755, spine_x + 0.095, base + 1.945)
        if kind == "dac":
            for k in range(6):
                ty = base + 2.1 + 0.6 * k
                track_y.setdefault(k, []).append(ty)
                line = lines_x + 0.7 * k
                block.box("Metal2", 0.0, ty - 0.15, line + 0.15, ty + 0.15)
                block.box("Via2", line - 0.095, ty - 0.095, line + 0.095, ty + 0.095)
        y += height[kind]
    top = y
    block.box("Metal2", spine_x - 0.15, 2.0, spine_x + 0.15, top - 1.0)
    block.box("NWell", spine_x - 0.6, 0.0, right + 1.2, top)

    # steering switches: S on d_k, D on dac_r (gate tb_k) or dac_l (gate t_k)
    switch_base = top + 7.5
    sw_track = {f"d{k}": switch_base - 0.8 - 0.6 * k for k in range(6)}
    sw_track.update(dac_r=switch_base - 5.0, dac_l=switch_base - 6.2)   # mirror nodes kept apart
    block.box("NWell", -2.2, top, right + 1.2, switch_base + 2.5)
    for i in range(12):
        bit, side = 5 - i // 2, ("dac_r", "dac_l")[i % 2]
        x = 2.0 * i
        strips, gates = mos(block, "pmos", 0.3, 0.13, x, switch_base)
        source, drain = strips
        for strip, net in ((source, f"d{bit}"), (drain, side)):
            ty = sw_track[net]
            block.box("Metal1", strip.left, ty - 0.145, strip.right, strip.bottom)
            block.box("Metal1", strip.center().x - 0.145, ty - 0.145, strip.center().x + 0.145, ty + 0.145)
            block.box("Via1", strip.center().x - 0.095, ty - 0.095, strip.center().x + 0.095, ty + 0.095)
        gx, gy = gate_contact(block, gates[0])
        block.box("Metal1", gx - 0.08, gy, gx + 0.08, switch_base + 2.0)
        block.pin(("tb" if side == "dac_r" else "t") + str(bit), "Metal1", gx, switch_base + 1.8)
    for net, ty in sw_track.items():
        if net in tracks:
            k = int(net[1])
            line = lines_x + 0.7 * k
            block.box("Metal2", 2.0 * (10 - 2 * k) - 0.2, ty - 0.15, line + 0.15, ty + 0.15)
            block.box("Via2", line - 0.095, ty - 0.095, line + 0.095, ty + 0.095)
            block.box("Metal3", line - 0.15, min(track_y[k]) - 0.15, line + 0.15, ty + 0.15)
        else:
            block.box("Metal2", -2.0, ty - 0.15, 23.0, ty + 0.15)
            block.pin(net, "Metal2", -1.8, ty)
    block.box("Metal1", vin_x - 0.15, 0.5, vin_x + 0.15, top - 0.5)
    block.pin("VIN", "Metal1", vin_x, top - 1.0)

    # reference sink Mref: drain gref, gate vbn, source VSS
    x0, y0 = spine_x - 2.53, -3.0
    strips, gates = mos(block, "nmos", 1.0, 2.0, x0, y0)
    source, drain = strips
    block.box("Metal2", spine_x - 0.15, y0 + 0.3, spine_x + 0.15, 2.5)
    block.box("Metal1", spine_x - 0.145, y0 + 0.355, spine_x + 0.145, y0 + 0.645)
    block.box("Via1", spine_x - 0.095, y0 + 0.405, spine_x + 0.095, y0 + 0.595)
    gx, gy = gate_contact(block, gates[0], top=False)
    block.pin("vbn", "Metal1", gx, gy)
    tap = pcell("ptap1", w="1u", l="1u")
    block.place(tap, x0 - 2.0, y0)
    block.box("Metal1", x0 - 1.92, y0 + 0.35, source.right, y0 + 0.65)
    block.pin("VSS", "Metal1", x0 - 1.5, y0 + 0.5)
    return block


# COMPENSATION

# Rz as in ip/comp.spice: model, w, l, and the number of straight segments it is drawn in
COMP_RZ = ("rppd", 1.0, 76.9, 2)


def comp():
    block = Block("comp")
    side, gap = 57.7, 1.2
    first, _ = mim(block, side, 0.0, 0.0)
    _, plate2 = mim(block, side, side + gap, 0.0)
    y = side / 2
    exit_x = plate2.right + 2.6
    top_plate_exit(block, first.right - 8.0, exit_x + 1.3, y, exit_x)
    block.via(exit_x, y, "Metal1", "Metal5", 2, 2)
    bottom_plate_vias(block, 2.0, plate2.right - 2.0, 1.0)
    block.pin("VOUT", "Metal4", 2.0, 1.0)

    # Rz: upright segments beside Cc, cz on top of the first, ng at the far end of the last
    model, w, l, segments = COMP_RZ
    piece = pcell(model, w=f"{w}u", l=f"{l / segments:.3f}u", b="0")
    rz_y = y - shapes(piece, "Metal1")[-1].center().y
    ends = []
    for k in range(segments):
        trans = block.place(piece, exit_x - w / 2 + 2.0 * k, rz_y)
        ends.append(shapes(piece, "Metal1", trans))
    for k in range(segments - 1):
        side = 0 if k % 2 == 0 else 1
        block.box("Metal1", ends[k][side].left, ends[k][side].bottom, ends[k + 1][side].right, ends[k + 1][side].top)
    far = ends[-1][0 if (segments - 1) % 2 == 0 else 1].center()
    block.via(far.x, far.y, "Metal1", "Metal3")
    block.pin("ng", "Metal3", far.x, far.y)
    tap_x = exit_x + 2.0 * segments + 1.0
    tap = pcell("ptap1", w="1u", l="1u")
    block.place(tap, tap_x, y - 10.0)
    block.pin("VSS", "Metal1", tap_x + 0.5, y - 9.5)
    return block


# DIVIDER

def divider():
    block = Block("divider")
    pitch = 4.2
    segment = pcell("rhigh", w="2.8u", l="128.75u", b="0")
    # column order: dummy, then A1 B8 A2 B7 ... A8 B1, then dummy; A runs VOUT -> fb, B fb -> VSS
    order = ["D"] + [name for k in range(1, 9) for name in (f"A{k}", f"B{9 - k}")] + ["D"]
    ends = {}
    for c, name in enumerate(order):
        trans = block.place(segment, c * pitch, 0.0)
        bottom, top = shapes(segment, "Metal1", trans)
        ends[name if name != "D" else f"D{c}"] = (bottom, top)

    # nets of each end: A_k bottom/top alternate, starting with VOUT at A1 bottom
    net = {}
    for k in range(1, 9):
        lower, upper = (f"a{k - 1}" if k > 1 else "VOUT", f"a{k}" if k < 8 else "fb")
        net[(f"A{k}", "bottom" if k % 2 else "top")] = lower
        net[(f"A{k}", "top" if k % 2 else "bottom")] = upper
        lower, upper = (f"b{k - 1}" if k > 1 else "fb", f"b{k}" if k < 8 else "VSS")
        net[(f"B{k}", "bottom" if k % 2 else "top")] = lower
        net[(f"B{k}", "top" if k % 2 else "bottom")] = upper
    level = {"top": {"a": 130.2, "b": 131.0}, "bottom": {"a": -1.2, "f": -1.2, "b": -2.0, "V": -2.8}}
    members = {}
    for (name, end), node in net.items():
        box = ends[name][0 if end == "bottom" else 1]
        members.setdefault((end, node), []).append(box.center().x)
    for (end, node), xs in members.items():
        if node == "VOUT":
            continue
        ty = level[end][node[0]]
        edge = ends["A1"][0 if end == "bottom" else 1]
        for x in xs:
            y0 = edge.center().y
            block.box("Metal1", x - 0.25, min(y0, ty), x + 0.25, max(y0, ty))
            block.box("Metal1", x - 0.19, ty - 0.19, x + 0.19, ty + 0.19)
            block.box("Via1", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
        if len(xs) > 1:
            block.box("Metal2", min(xs) - 0.19, ty - 0.15, max(xs) + 0.19, ty + 0.15)

    # dummies: both ends on VSS through a strap beside them
    right = (len(order) - 1) * pitch + 2.8
    for c, strap in ((0, -0.9), (len(order) - 1, right + 0.9)):
        bottom, top = ends[f"D{c}"]
        block.box("Metal1", strap - 0.15, -2.8, strap + 0.15, top.top)
        block.box("Metal1", min(strap, bottom.left), bottom.bottom, max(strap, bottom.right), bottom.top)
        block.box("Metal1", min(strap, top.left), top.bottom, max(strap, top.right), top.top)
        block.box("Metal1", strap - 0.19, -2.99, strap + 0.19, -2.61)
        block.box("Via1", strap - 0.095, -2.895, strap + 0.095, -2.705)
    block.box("Metal2", -1.09, -2.95, right + 1.09, -2.65)
    for c in (4, 8, 12):
        x = c * pitch + 1.4
        tap = pcell("ptap1", w="1u", l="1u")
        block.place(tap, x - 0.5, -4.6)
        block.box("Metal1", x - 0.19, -3.7, x + 0.19, -2.61)
        block.box("Via1", x - 0.095, -2.895, x + 0.095, -2.705)
    block.pin("VSS", "Metal2", right / 2, -2.8)

    # VOUT from A1, fb from B1, both down to Metal3
    for name, node in (("A1", "VOUT"), ("B1", "fb")):
        box = ends[name][0]
        x = box.center().x
        block.box("Metal1", x - 0.25, -4.0, x + 0.25, box.top)
        block.via(x, -4.0, "Metal1", "Metal3")
        block.pin(node, "Metal3", x, -4.0)

    # Cff below the legs: top plate fb, bottom plate VOUT
    side = 31.6
    cap, plate = mim(block, side, 2.0, -12.0 - side)
    cy = cap.center().y
    exit_x = plate.right + 2.6
    top_plate_exit(block, cap.right - 8.0, exit_x + 1.3, cy, exit_x)
    block.via(exit_x, cy, "Metal3", "Metal5", 2, 2)
    fb_x = ends["B1"][0].center().x
    block.box("Metal3", exit_x - 0.4, cy - 0.4, fb_x + 0.4, cy + 0.4)
    block.box("Metal3", fb_x - 0.4, cy - 0.4, fb_x + 0.4, -4.0)
    bottom_plate_vias(block, cap.left + 1.0, cap.right - 1.0, cap.top - 1.0)
    vout_x = ends["A1"][0].center().x
    block.box("Metal4", vout_x - 0.4, cap.top - 1.4, vout_x + 0.4, -4.0)
    block.via(vout_x, -4.0, "Metal3", "Metal4")
    return block


# ERROR AMPLIFIER

# name, model, w, l, ng, m, drain, gate, source, bulk: as in ip/ea.spice. A resistor has no gate,
# and its ng is the number of straight segments it is drawn in (LVS merges them in series). A
# device of the matched rows (EA_ROWS) is given by its whole width, which the rows split into
# equal units (six 2.5 um pair units and two 1 um mirror units a side, as ip/ea.spice writes them).
EA_DEVICES = [
    ("Mt",   "pmos", 2.0,  2.0,  1, 4,  "s",   "vbp",  "VIN", "VIN"),
    ("Mp1",  "pmos", 15.0, 1.0,  1, 1,  "n1d", "inp",  "s",   "s"),
    ("Mp2",  "pmos", 15.0, 1.0,  1, 1,  "n1",  "inn",  "s",   "s"),
    ("Mn1",  "nmos", 2.0,  10.0, 1, 1,  "n1d", "n1d",  "VSS", "VSS"),
    ("Mn2",  "nmos", 2.0,  10.0, 1, 1,  "n1",  "n1d",  "VSS", "VSS"),
    ("Mir",  "pmos", 0.4,  5.0,  1, 1,  "vb",  "vbp",  "VIN", "VIN"),
    ("Mr",   "nmos", 1.0,  8.0,  1, 1,  "vb",  "vb",   "n1d", "VSS"),
    ("Mcg",  "nmos", 1.0,  8.0,  1, 1,  "y",   "vb",   "n1",  "VSS"),
    ("Miy",  "pmos", 2.4,  5.0,  1, 1,  "y",   "vbp",  "VIN", "VIN"),
    ("Mpu",  "pmos", 1.0,  0.5,  1, 1,  "ng",  "y",    "px",  "VIN"),
    ("Mdy",  "pmos", 0.15, 4.0,  1, 1,  "y",   "y",    "px2", "VIN"),
    ("Myc",  "pmos", 0.3,  0.13, 1, 1,  "y",   "calb", "VIN", "VIN"),
    ("Mpd2", "pmos", 0.75, 0.13, 1, 1,  "px2", "px2",  "VIN", "VIN"),
    ("Mpd",  "pmos", 40.0, 0.13, 8, 1,  "px",  "px",   "VIN", "VIN"),
    ("Mic",  "pmos", 4.0,  5.0,  1, 1,  "nd",  "vbp",  "VIN", "VIN"),
    ("Mcs",  "nmos", 1.2,  25.0, 1, 1,  "nd",  "n1",   "nsr", "VSS"),
    ("Rdeg", "rppd", 0.5,  190.0, 4, 1, "nsr", None,   "ns",  "VSS"),
    ("Mgp",  "pmos", 1.0,  0.5,  1, 1,  "ng",  "cal",  "nd",  "VIN"),
    ("Mgn",  "nmos", 1.0,  0.5,  1, 1,  "ng",  "calb", "nd",  "VSS"),
    ("Msw",  "nmos", 2.0,  0.13, 1, 1,  "ns",  "ssb",  "VSS", "VSS"),
    ("Mlim", "nmos", 1.0,  2.0,  1, 10, "ns",  "vbn",  "VSS", "VSS"),
]

# rows, bottom to top: (well or substrate net, devices in order); a matched row is a pattern of
# unit segments (D is a dummy tied to the row's net), and each device is split evenly over its letters
EA_ROWS = [
    ("VSS", ["Rdeg"]),
    ("VSS", ["Mcg", "Mcs", "Mr", "Mgn", "Msw", "Mlim"]),
    ("VSS", ("D A B B A D", {"A": "Mn1", "B": "Mn2"})),
    ("s",   ("D A B A B A B D", {"A": "Mp1", "B": "Mp2"})),
    ("s",   ("D B A B A B A D", {"A": "Mp1", "B": "Mp2"})),
    ("VIN", ["Mt", "Mir", "Miy", "Mdy", "Mpd2", "Mic", "Mpu", "Mpd", "Mgp", "Myc"]),
]
EA_PORTS = ["VIN", "VSS", "inp", "inn", "vbp", "vbn", "ssb", "cal", "calb", "n1", "n1d", "nd", "ng"]


def ea():
    return device_rows("ea", EA_DEVICES, EA_ROWS, EA_PORTS)


# TOP

def build(names):
    makers = {"trimdac": trimdac, "comp": comp, "divider": divider, "ea": ea}
    return {name: makers[name]() for name in names}


CORE_PORTS = ["VIN", "VSS", "VOUT", "inp", "inn", "fb", "ng", "n1", "n1d", "nd", "vbp", "vbn", "ssb",
              "cal", "calb"] + [f"t{k}" for k in range(6)] + [f"tb{k}" for k in range(6)]


def core():
    blocks = build(["divider", "comp", "ea", "trimdac"])
    top = Block("core")
    # the amplifier is mirrored, its net lines facing the DAC, and its top just under the DAC's
    # steering tracks, so that n1 and n1d reach it on short Metal2 wires
    dac_y = 64.0
    ea_y = dac_y + blocks["trimdac"].pins["dac_l"][2] - 0.6 - blocks["ea"].cell.dbbox().top
    places = {
        "divider": (0.0, 44.2, 0, False),
        "comp": (84.0, 0.6, 0, False),
        "ea": (176.0, ea_y, 180, True),
        "trimdac": (205.0, dac_y, 0, False),
    }
    pins = {}
    for name, (x, y, rotation, mirror) in places.items():
        trans = top.place(blocks[name].cell, x, y, rotation, mirror)
        for net, (metal, px, py) in blocks[name].pins.items():
            point = trans * db.DPoint(px, py)
            pins[(name, net)] = (metal, point.x, point.y)

    def at(name, net):
        return pins[(name, net)][1:]

    def line(net, y):
        # stretch a net line of the amplifier down to y
        x, high = at("ea", net)
        top.box("Metal3", x - 0.15, y - 0.2, x + 0.15, high)
        return x

    # mirror nodes from the DAC's steering switches
    for dac, net in (("dac_l", "n1d"), ("dac_r", "n1")):
        x, y = at("trimdac", dac)
        lx, high = at("ea", net)
        top.box("Metal2", lx - 0.19, y - 0.15, x, y + 0.15)
        top.via(lx, y, "Metal2", "Metal3")
        top.box("Metal3", lx - 0.15, high, lx + 0.15, y + 0.19)

    # vbn: the DAC's reference sink and the soft-start limiter
    x, y = at("trimdac", "vbn")
    top.via(x, y, "Metal1", "Metal3")
    lx = line("vbn", y)
    path(top, "Metal3", [(lx, y), (x, y)], 0.3)

    # ng: Rz to the amplifier
    x, y = at("comp", "ng")
    lx = line("ng", 64.0)
    path(top, "Metal3", [(x, y), (x, 64.0)], 0.3)
    top.via(x, 64.0, "Metal3", "Metal4")
    top.via(lx, 64.0, "Metal3", "Metal4")
    path(top, "Metal4", [(lx, 64.0), (x, 64.0)])

    # VOUT: the divider with Cff, and both halves of Cc
    x, y = at("divider", "VOUT")
    vx, vy = at("comp", "VOUT")
    path(top, "Metal4", [(x, 36.0), (vx, 36.0), (vx, vy)])

    # VSS: substrate ties of the DAC and Rz, the divider's dummies, the amplifier
    tx, ty = at("trimdac", "VSS")
    top.via(tx, ty, "Metal1", "Metal4")
    cx, cy = at("comp", "VSS")
    top.via(cx, cy, "Metal1", "Metal4")
    dx, dy = at("divider", "VSS")
    top.via(75.0, dy, "Metal2", "Metal4")
    lx = line("VSS", ty)
    top.via(lx, ty, "Metal3", "Metal4")
    path(top, "Metal4", [(lx, ty), (cx, ty), (cx, cy)])
    path(top, "Metal4", [(75.0, dy), (cx, dy)])

    # VIN: the DAC's supply spine, low where no DAC track runs, and the amplifier
    x, _ = at("trimdac", "VIN")
    y = 65.0
    top.via(x, y, "Metal1", "Metal4")
    lx = line("VIN", y)
    top.via(lx, y, "Metal3", "Metal4")
    path(top, "Metal4", [(lx, y), (x, y)])

    # PORT LABELS
    owners = {"VIN": ("Metal4", lx, y), "VSS": ("Metal4", cx, dy), "VOUT": ("Metal4", vx, 36.0),
              "fb": pins[("divider", "fb")]}
    for net in CORE_PORTS:
        metal, px, py = owners.get(net) or pins.get(("ea", net)) or pins[("trimdac", net)]
        top.cell.shapes(layer(metal + ".text")).insert(db.DText(net, db.DTrans(db.DVector(px, py))))
    return top


if __name__ == "__main__":
    core()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
