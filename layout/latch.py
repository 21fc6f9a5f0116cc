import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403


# MIRRORED HALVES

class Half:
    """One side of the core, drawn in u (distance from the axis x = 0); side -1 is the inp side."""

    def __init__(self, block, side):
        self.block, self.side = block, side

    def box(self, name, u1, y1, u2, y2):
        self.block.box(name, self.side * u1, y1, self.side * u2, y2)

    def via(self, u, y, lower, upper):
        self.block.via(self.side * u, y, lower, upper)

    def mos(self, kind, w, l, u, y, ng=1):
        """A MOS with its first strip nearest the axis; returns strips and gates in u."""
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        if self.side > 0:
            self.block.place(device, u, y)
        else:
            self.block.place(device, -u, y, 180, True)
        trans = db.DCplxTrans(db.DVector(u, y))
        strips = [box for box in shapes(device, "Metal1", trans) if box.height() > 0.5 * w / ng]
        return strips, shapes(device, "GatPoly", trans)

    def pad(self, u, y, half=0.15):
        """Gate contact on a poly line at (u, y), Via1 above it."""
        self.box("GatPoly", u - half, y - 0.15, u + half, y + 0.15)
        self.box("Cont", u - 0.08, y - 0.08, u + 0.08, y + 0.08)
        self.box("Metal1", u - 0.15, y - 0.15, u + 0.15, y + 0.15)
        self.box("Via1", u - 0.095, y - 0.095, u + 0.095, y + 0.095)


def contact(block, x, y):
    block.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    block.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# STRONGARM CORE

# rows, bottom to top, from the core's substrate rail at y = 0 (Activ 0 .. 0.5)
RAIL_TOP = 0.5
R_BASE = RAIL_TOP + 0.8       # reset NMOS
N_BASE = R_BASE + 1.2         # cross-coupled NMOS, output inverter NMOS
N_TOP = N_BASE + 1.0
X_BASE = N_TOP + 1.75         # cross-coupled PMOS, output inverter PMOS
X_TOP = X_BASE + 1.0
P_BASE = X_TOP + 1.0          # input pair and tail
P_TOP = P_BASE + 2.0
H_BASE = P_TOP + 1.1          # en hold-ups
H_TOP = H_BASE + 0.3
S_BASE = H_TOP + 1.3          # isolation switches
S_TOP = S_BASE + 0.3
TOP = S_TOP + 1.2

TRACK_A = X_BASE - 0.55       # xp, across to the n-side gates
TRACK_B = X_BASE - 1.15       # xn, across to the p-side gates
VIN_RAIL = (X_TOP + P_BASE) / 2
VSS_RAIL = (R_BASE + 0.5 + N_BASE) / 2   # Metal2, as far under track B as VIN_RAIL is over A
EN_BAR = H_TOP + 0.255
TRK_BAR = S_TOP + 0.38
RST_BAR = R_BASE - 0.33
TAIL_BAR = P_TOP + 0.4

OUT_U = 4.5                   # sb, rb: output inverters down to Metal2
RST_X, EN_X, TRK_X = 5.6, 6.2, 6.8     # feed pairs beside the core
OUT_X = 7.4
CORE_RAIL = 9.0
LOGIC_RAIL = -7.5             # logic's substrate rail, beyond coupling range of the core
JOG = LOGIC_RAIL + 1.4        # jogs to the logic's net lines
JOG_EN = LOGIC_RAIL + 0.8
INPUTS = {-1: "inp", 1: "inn"}


def core_half(block, side):
    half = Half(block, side)

    # input pair: source (tail) nearest the axis, drain out
    strips, gates = half.mos("pmos", 2.0, 1.0, 0.90, P_BASE)
    tail_strip, drain = strips
    gate = gates[0]
    gu = gate.center().x
    half.box("GatPoly", gate.left, gate.top, gate.right, P_TOP + 0.65)
    half.box("Cont", gu - 0.08, P_TOP + 0.42, gu + 0.08, P_TOP + 0.58)
    half.box("Metal1", gu - 0.15, P_TOP + 0.35, gu + 0.15, P_TOP + 0.65)

    # gate line: pair gate, hold-up drain and switch, one straight Metal1 line
    half.box("Metal1", gu - 0.08, P_TOP + 0.35, gu + 0.08, S_TOP)

    # hold-up, drain on the gate line; its gate joins the en bar above
    strips, gates = half.mos("pmos", 0.15, 2.0, gu - 0.15, H_BASE)
    hold_vin = strips[1].center().x
    hold_gate = gates[0]
    half.box("Metal1", hold_vin - 0.08, VIN_RAIL, hold_vin + 0.08, H_BASE + 0.28)
    half.via(hold_vin, VIN_RAIL, "Metal1", "Metal2")

    # isolation switch, drain on the gate line, source up to the input port
    strips, gates = half.mos("nmos", 0.3, 0.13, gu - 0.15, S_BASE)
    input_u = strips[1].center().x
    half.box("Metal1", input_u - 0.08, S_TOP, input_u + 0.08, TOP)
    switch_gate = gates[0]
    half.box("GatPoly", 0.0, switch_gate.top, switch_gate.right, TRK_BAR + 0.2)

    # N-well tie beside the pair, on the hold-up's VIN line
    ntap(block, min(side * (hold_vin - 0.5), side * (hold_vin + 0.5)), P_BASE + 0.5,
         max(side * (hold_vin - 0.5), side * (hold_vin + 0.5)), P_BASE + 1.5)

    # cross-coupled PMOS: drain (x) nearest the axis, source on the pair's drain
    strips, gates = half.mos("pmos", 1.0, 0.5, drain.left - 0.95, X_BASE)
    x_strip, d_strip = strips
    cross_gate = gates[0]
    xu = x_strip.center().x
    half.box("Metal1", d_strip.left, X_TOP, d_strip.right, P_BASE)

    # d line outside the cross NMOS; its jog runs above the row, because one beside track A
    # coupled xp to dn more than xn to dp
    line_u = 3.1
    half.box("Metal1", d_strip.left, X_TOP + 0.02, line_u + 0.1, X_TOP + 0.2)

    # output inverter PMOS
    strips, gates = half.mos("pmos", 0.5, 0.13, 3.4, X_BASE)
    inv_vin, inv_out = strips
    inv_gate = gates[0]
    vu = inv_vin.center().x
    half.box("Metal1", inv_vin.left, inv_vin.top, inv_vin.right, VIN_RAIL)
    half.via(vu, VIN_RAIL, "Metal1", "Metal2")
    half.box("Metal1", inv_out.left, X_BASE + 0.1, OUT_U + 0.1, X_BASE + 0.4)

    # cross-coupled NMOS under the PMOS, gates joined through the gap
    strips, gates = half.mos("nmos", 1.0, 0.5, x_strip.left - 0.07, N_BASE)
    n_vss = strips[1]
    half.box("GatPoly", cross_gate.left, gates[0].top, cross_gate.right, cross_gate.bottom)

    # output inverter NMOS
    strips, gates = half.mos("nmos", 0.3, 0.13, 3.4, N_TOP - 0.3)
    inv_vss, inv_nout = strips
    half.box("GatPoly", inv_gate.left, gates[0].top, inv_gate.right, inv_gate.bottom)
    half.box("Metal1", inv_vss.left, RAIL_TOP - 0.05, inv_vss.right, inv_vss.top)
    half.box("Metal1", inv_nout.left, N_TOP - 0.3, OUT_U + 0.1, N_TOP)
    half.box("Metal1", OUT_U - 0.1, N_TOP - 0.3, OUT_U + 0.1, X_BASE + 0.4)
    half.via(OUT_U, N_TOP - 0.15, "Metal1", "Metal2")

    # resets: x beside the axis, d outside
    strips, gates = half.mos("nmos", 0.5, 0.13, x_strip.left - 0.07, R_BASE)
    reset_x_vss = strips[1]
    reset_gates = [gates[0]]
    strips, gates = half.mos("nmos", 0.5, 0.13, line_u - 0.66, R_BASE)
    reset_d_vss, reset_d = strips
    reset_gates.append(gates[0])
    half.box("Metal1", n_vss.left, R_BASE + 0.5, reset_d_vss.right, N_BASE)
    half.via((n_vss.left + reset_d_vss.right) / 2, VSS_RAIL, "Metal1", "Metal2")
    for strip in (reset_x_vss, reset_d_vss):
        half.box("Metal1", strip.left, RAIL_TOP - 0.05, strip.right, strip.bottom)
    half.box("Metal1", line_u - 0.1, reset_d.bottom, line_u + 0.1, X_TOP + 0.2)
    half.box("GatPoly", 0.0, RST_BAR - 0.15, reset_gates[-1].right, reset_gates[-1].bottom)

    # x line: cross PMOS, cross NMOS and reset drains
    half.box("Metal1", xu - 0.08, R_BASE, xu + 0.08, X_TOP)

    # crossing: the p side takes xp across on track A, the n side xn on track B; each track ends
    # on the far side's two gates, so both nets have the same length, layers and vias
    own, far = (TRACK_A, TRACK_B) if side < 0 else (TRACK_B, TRACK_A)
    half.box("Metal1", xu - 0.145, own - 0.145, xu + 0.145, own + 0.145)
    half.box("Via1", xu - 0.095, own - 0.095, xu + 0.095, own + 0.095)
    cu, iu = cross_gate.center().x, inv_gate.center().x
    half.pad(cu, far, 0.25)
    half.pad(iu, far)
    half.box("Metal2", -xu - 0.15, far - 0.15, iu + 0.15, far + 0.15)

    # tail strip of the pair to the tail's outer strip, and across the axis on Metal2
    half.box("Metal1", 0.43, P_TOP - 0.7, tail_strip.right, P_TOP - 0.3)
    half.box("Via1", 0.505, P_TOP - 0.595, 0.695, P_TOP - 0.405)
    half.box("Metal2", 0.0, P_TOP - 0.65, 0.75, P_TOP - 0.35)
    return dict(input=input_u, hold_right=hold_gate.right)


def core(block, sb_x, rb_x, vin_x):
    halves = {side: core_half(block, side) for side in (-1, 1)}

    # tail: two fingers on the axis, VIN in the middle, tail on the outer strips
    device = pcell("pmos", w="2u", l="0.13u", ng=2)
    trans = block.place(device, -0.66, P_TOP - 1.0)
    gates = shapes(device, "GatPoly", trans)
    block.box("GatPoly", gates[0].left, gates[0].top, gates[1].right, TAIL_BAR + 0.2)
    block.box("Metal1", -0.08, VIN_RAIL, 0.08, P_TOP - 1.0)
    block.via(0.0, VIN_RAIL, "Metal1", "Metal2")

    # rst, en, trk: bars contacted on the axis, each fed by a pair of lines, one beside each half.
    # Magic couples wires up to 8 um apart, so a single feed would load one half.
    for y, x, metal in ((TAIL_BAR, RST_X, "Metal4"), (EN_BAR, EN_X, "Metal4"), (TRK_BAR, TRK_X, "Metal5")):
        contact(block, 0.0, y)
        block.via(0.0, y, "Metal1", metal)
        block.box(metal, -x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        block.box(metal, -x - 0.15, JOG_EN if x == EN_X else JOG, -x + 0.15, y)
        block.box(metal, x - 0.15, JOG_EN if x == EN_X else JOG, x + 0.15, y)
    contact(block, 0.0, RST_BAR)
    block.via(0.0, RST_BAR, "Metal1", "Metal4")
    block.box("Metal4", -0.15, JOG, 0.15, RST_BAR)
    block.box("Metal4", -RST_X - 0.15, JOG - 0.15, 0.15, JOG + 0.15)
    bar = halves[1]["hold_right"]
    block.box("GatPoly", -bar, H_TOP + 0.105, bar, H_TOP + 0.405)

    # outputs to the hold latch, out and down beside the feeds, then to their lines
    for side, target in ((-1, sb_x), (1, rb_x)):
        y, x = N_TOP - 0.15, side * OUT_X
        block.box("Metal2", min(side * OUT_U, x) - 0.15, y - 0.15, max(side * OUT_U, x) + 0.15, y + 0.15)
        block.via(x, y, "Metal2", "Metal4")
        block.box("Metal4", x - 0.15, JOG, x + 0.15, y)
        block.box("Metal4", min(x, target) - 0.19, JOG - 0.19, max(x, target) + 0.19, JOG + 0.19)
        block.via(target, JOG, "Metal3", "Metal4")

    # VIN rail between the pair and the cross PMOS, out to a VIN line on each side
    block.box("Metal2", -vin_x - 0.15, VIN_RAIL - 0.15, vin_x + 0.15, VIN_RAIL + 0.15)
    for x in (-vin_x, vin_x):
        block.via(x, VIN_RAIL, "Metal2", "Metal5")
    block.box("NWell", -5.0, X_BASE - 0.875, 5.0, H_TOP + 0.65)
    block.box("Metal2", -vin_x - 0.15, VSS_RAIL - 0.15, vin_x + 0.15, VSS_RAIL + 0.15)

    # substrate rail under the core, strapped to the logic's
    tie_strip(block, "nmos", -CORE_RAIL, CORE_RAIL, 0.0)
    for x in (-1.0, 1.0):
        block.box("Metal1", x - 0.25, LOGIC_RAIL + 0.25, x + 0.25, 0.25)
    for side in (-1, 1):
        u = halves[side]["input"]
        block.pin(INPUTS[side], "Metal1", side * u, TOP - 0.2)


# CONTROL AND HOLD LATCH

# Gates in a row, left to right. Each is a PMOS over an NMOS with the same fingers, one poly line
# a finger from one to the other: (name, l, PMOS w and strips, NMOS w and strips, finger gates).
# None marks a strip inside a series stack.
LOGIC = [
    ("nand_q",   0.13, (1.0, ["q", "VIN", "q"]), (1.0, ["q", None, "VSS"]), ["sb", "qb"]),
    ("nand_c1b", 0.13, (1.0, ["c1b", "VIN", "c1b"]), (1.0, ["c1b", None, "VSS"]), ["clk", "en"]),
    ("inv_c1",   0.13, (0.5, ["VIN", "c1"]), (0.3, ["VSS", "c1"]), ["c1b"]),
    ("delay1",   1.0,  (0.3, ["VIN", "d1"]), (0.3, ["VSS", "d1"]), ["c1"]),
    ("delay2",   1.0,  (0.3, ["VIN", "d2"]), (0.3, ["VSS", "d2"]), ["d1"]),
    ("delay3",   1.0,  (0.3, ["VIN", "d3"]), (0.3, ["VSS", "d3"]), ["d2"]),
    ("delay4",   1.0,  (0.3, ["VIN", "c2"]), (0.3, ["VSS", "c2"]), ["d3"]),
    ("nand_rst", 0.13, (2.0, ["rst", "VIN", "rst"]), (2.0, ["rst", None, "VSS"]), ["c1", "c2"]),
    ("nor_trk",  0.13, (3.0, ["VIN", None, None, "trk"]), (1.5, ["trk", "VSS", "trk", "VSS"]), ["c1", "c2", "enb"]),
    ("inv_enb",  0.13, (0.3, ["VIN", "enb"]), (0.3, ["VSS", "enb"]), ["en"]),
    ("nand_qb",  0.13, (1.5, ["qb", "VIN", "qb", "VIN"]), (2.25, ["qb", None, None, "VSS"]), ["rb", "q", "en"]),
]
GAP = 0.5
PITCH = 0.52
Y_NJ = LOGIC_RAIL - 0.45      # NMOS output joins, under the logic's rail
Y_NB = Y_NJ - 1.3             # NMOS bottoms


def logic_plan():
    """x of every gate, with nand_rst's output strip on the axis."""
    x, places = 0.0, []
    for name, l, (pw, _), _, fingers in LOGIC:
        device = pcell("pmos", w=f"{pw}u", l=f"{l}u", ng=len(fingers))
        width = shapes(device, "Activ")[0].width()
        places.append(x)
        x += width + GAP
    rst = places[[entry[0] for entry in LOGIC].index("nand_rst")] + 0.15
    return [p - rst for p in places], x - GAP - rst


def logic(block, places, lines):
    """Draws the gates; lines holds the x of every external net line and gets the outputs'."""
    gates = {}
    for (name, l, (pw, pnets), (nw, nnets), fingers), x in zip(LOGIC, places):
        ng = len(fingers)
        n_device = pcell("nmos", w=f"{nw}u", l=f"{l}u", ng=ng)
        n_trans = block.place(n_device, x, Y_NB)
        n_strips = [box for box in shapes(n_device, "Metal1", n_trans) if box.height() > 0.5 * nw / ng]
        polys = shapes(n_device, "GatPoly", n_trans)
        p_device = pcell("pmos", w=f"{pw}u", l=f"{l}u", ng=ng)
        gates[name] = (x, p_device, pw / ng, n_strips, polys, pnets, nnets, fingers)
        output = next(net for net in pnets if net not in (None, "VIN"))
        # output line on the strip that carries the output on both sides, else on the PMOS one
        shared = [k for k, net in enumerate(pnets) if net == output and nnets[k] == output]
        k = shared[0] if shared else pnets.index(output)
        lines[output] = n_strips[k].center().x

    # gate tracks: left-edge packing of each gate net's span
    spans = {}
    for name, (x, _, _, _, polys, _, _, fingers) in gates.items():
        for poly, net in zip(polys, fingers):
            spans.setdefault(net, []).append(poly.center().x)
    intervals = sorted((min(xs + [lines[net]]), max(xs + [lines[net]]), net) for net, xs in spans.items())
    track_ends, track_of = [], {}
    for low, high, net in intervals:
        for k, end in enumerate(track_ends):
            if low - end >= 0.7:
                track_ends[k] = high
                track_of[net] = k
                break
        else:
            track_of[net] = len(track_ends)
            track_ends.append(high)
    track_y = {net: Y_NB - 0.6 - PITCH * k for net, k in track_of.items()}
    p_top = Y_NB - 0.6 - PITCH * (len(track_ends) - 1) - 0.6
    y_pj = p_top - 1.0 - 0.3
    for low, high, net in intervals:
        y = track_y[net]
        block.box("Metal2", low - 0.15, y - 0.15, high + 0.15, y + 0.15)
        block.box("Via2", lines[net] - 0.095, y - 0.095, lines[net] + 0.095, y + 0.095)
        block.box("Metal3", lines[net] - 0.15, y - 0.15, lines[net] + 0.15, y + 0.15)

    for name, (x, p_device, finger, n_strips, polys, pnets, nnets, fingers) in gates.items():
        p_trans = block.place(p_device, x, p_top - finger)
        p_strips = [box for box in shapes(p_device, "Metal1", p_trans) if box.height() > 0.5 * finger]
        output = next(net for net in pnets if net not in (None, "VIN"))
        line = lines[output]

        # poly lines through the channel, one contact a finger on its net's track
        for poly, net in zip(polys, fingers):
            cx, y = poly.center().x, track_y[net]
            block.box("GatPoly", poly.left, p_top + 0.18, poly.right, poly.bottom)
            half = max(0.15, poly.width() / 2)
            block.box("GatPoly", cx - half, y - 0.15, cx + half, y + 0.15)
            contact(block, cx, y)
            block.box("Via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)

        # strips: supply straight to its rail, output to a Metal2 join at the strip ends
        for strips, nets, supply, y, rail in ((n_strips, nnets, "VSS", Y_NJ, LOGIC_RAIL + 0.25),
                                             (p_strips, pnets, "VIN", y_pj, y_pj - 0.7)):
            xs = [line]
            for strip, net in zip(strips, nets):
                if net == supply:
                    block.box("Metal1", strip.left, min(strip.bottom, rail), strip.right, max(strip.top, rail))
                elif net == output:
                    cx = strip.center().x
                    block.box("Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))
                    block.via(cx, y, "Metal1", "Metal2")
                    xs.append(cx)
                elif net is None:
                    # a lone strip inside a stack is under the Metal1 minimum area
                    block.box("Metal1", strip.left, strip.bottom - 0.05, strip.right, strip.top + 0.05)
            block.box("Metal2", min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)
            block.box("Via2", line - 0.095, y - 0.095, line + 0.095, y + 0.095)
            block.box("Metal3", line - 0.19, y - 0.19, line + 0.19, y + 0.19)
        block.box("Metal3", line - 0.15, y_pj, line + 0.15, Y_NJ)
    # one pSD over the whole PMOS row: the devices' own are closer than pSD.b allows
    first, (last, device) = gates[LOGIC[0][0]][0], gates[LOGIC[-1][0]][:2]
    last += shapes(device, "Activ")[0].width()
    block.box("pSD", first - 0.18, p_top - 1.3, last + 0.18, p_top + 0.3)
    return p_top, y_pj, track_y


def latch():
    block = Block("latch")
    places, right_end = logic_plan()
    left_end = places[0]
    lines = {"en": left_end - 2.0, "sb": left_end - 1.4, "clk": left_end - 0.8,
             "rb": right_end + 0.8, "VIN": right_end + 1.4}
    left, right = lines["en"] - 0.5, lines["VIN"] + 0.5
    p_top, y_pj, track_y = logic(block, places, lines)
    bottom = y_pj - 0.95
    foot = bottom + 0.25
    core(block, lines["sb"], lines["rb"], lines["VIN"])
    tie_strip(block, "nmos", left, right, LOGIC_RAIL)

    # logic supply: N-well tie along the bottom
    tie_strip(block, "pmos", left, right, bottom)
    block.box("NWell", left - 0.3, bottom - 0.3, right + 0.3, p_top + 0.5)

    # net lines between the logic and the core, and down to the ports
    block.box("Metal3", -0.15, y_pj, 0.15, JOG)                               # rst
    block.via(0.0, JOG, "Metal3", "Metal4")
    block.box("Metal3", lines["trk"] - 0.15, y_pj, lines["trk"] + 0.15, JOG)
    block.via(lines["trk"], JOG, "Metal3", "Metal5")
    block.box("Metal5", lines["trk"] - 0.15, JOG - 0.15, TRK_X + 0.15, JOG + 0.15)
    block.box("Metal3", lines["en"] - 0.15, bottom, lines["en"] + 0.15, JOG_EN)
    block.via(lines["en"], JOG_EN, "Metal3", "Metal4")
    block.box("Metal4", lines["en"] - 0.15, JOG_EN - 0.15, -EN_X + 0.15, JOG_EN + 0.15)
    block.box("Metal3", lines["sb"] - 0.15, track_y["sb"] - 0.15, lines["sb"] + 0.15, JOG)
    block.box("Metal3", lines["rb"] - 0.15, track_y["rb"] - 0.15, lines["rb"] + 0.15, JOG)
    block.box("Metal3", lines["clk"] - 0.15, bottom, lines["clk"] + 0.15, track_y["clk"] + 0.15)
    for net in ("q", "qb"):
        block.box("Metal3", lines[net] - 0.15, bottom, lines[net] + 0.15, y_pj)
    for x in (-lines["VIN"], lines["VIN"]):
        block.box("Metal5", x - 0.15, foot, x + 0.15, VIN_RAIL)
        block.via(x, foot, "Metal1", "Metal5")

    # PORTS
    for net in ("clk", "en", "q", "qb"):
        block.pin(net, "Metal3", lines[net], bottom + 0.25)
    block.pin("VIN", "Metal1", left + 0.3, bottom + 0.25)
    block.pin("VSS", "Metal1", left + 0.3, LOGIC_RAIL + 0.25)
    return block


if __name__ == "__main__":
    write(latch())
