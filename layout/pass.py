import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from draw import *  # noqa: F401,F403

# PASS ARRAY
ROWS = 4
ACTIVE = 50                          # fingers of 5/0.13 um a row, 200 in all
FINGERS = ACTIVE + 2                 # one dummy at each row end
FINGER_W = 5.0
ROW_PITCH = 6.0
FINGER_PITCH = 0.51                  # pmos PCell at L 0.13 um
WIDTH = FINGERS * FINGER_PITCH + 0.3

# Straps, judged at 2 mA and 85 C. The kit's DC limits: 2 mA/um on Metal2-5, 1 mA/um on Metal1
# (0.36 mA below 0.36 um), 0.4 mA a Via1-4. Metal2-5 is 88 mohm/sq typical and 103 at the kit's
# high corner; aluminium's 0.4 %/K adds a quarter at 85 C, so the drop below takes 0.13 ohm/sq,
# and 0.065 where Metal3 and Metal4 run stacked.
BAND = 2.0       # Metal2 over each half row, 0.5 mA a row (0.25 um would carry it); wide for 4 Via1 a strip
STRAP = 2.0      # Metal3 + Metal4, 0.4 mA a strap (0.2 um would carry it); wide for the drop
STRAPS = 10      # five VIN and five VOUT, alternating, pitch 2.6 um
BAR = 4.4        # Metal3 + Metal4 at top (VIN) and bottom (VOUT), 2 mA (1 um would carry it)
# Drop from a bar's middle to the far row, each side: strap 0.065/2 ohm/um x (0.4 x 2.3 + 0.3 x 6
# + 0.2 x 6 + 0.1 x 6) mA.um = 0.15 mV; bar 0.065/4.4 ohm/um x 1 mA x 13.4/2 um = 0.10 mV; 16 Via2
# (9 ohm each) where a strap meets a band, 0.1 mA x 0.56 ohm = 0.06 mV; 4 Via1 a strip, 0.02 mV.
# About 0.33 mV on VIN and as much on VOUT: 0.7 mV from VIN to VOUT at 2 mA.

# BLEED, RB, CK
BLEED_ROWS = 4                       # 8 units of 1/2 um a row, 32 in all
BLEED_PITCH = 3.6
RB_SEGMENTS = 16                     # 25 um each of the 400 um of rhigh
RB_PITCH = 1.6
CK_SIDE = 18.0


def cuts(block, name, x, y, columns, rows, pitch=0.48):
    """An array of 0.19 um via cuts centred on (x, y), on metal drawn elsewhere."""
    for i in range(columns):
        for j in range(rows):
            cx, cy = x + (i - (columns - 1) / 2) * pitch, y + (j - (rows - 1) / 2) * pitch
            block.box(name, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def gate_bar(block, x1, x2, y1, y2, gates):
    """Poly across the fingers' ends with a contact on each finger, under a Metal1 bar."""
    cy = (y1 + y2) / 2
    block.box("GatPoly", x1, y1, x2, y2)
    for gate in gates:
        cx = gate.center().x
        block.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    block.box("Metal1", x1 + 0.02, cy - 0.14, x2 - 0.02, cy + 0.14)


def pass_array(block):
    """Four rows of the pass PMOS with their straps; returns the top of the rows and the ng spines."""
    device = pcell("pmos", w=f"{FINGERS * FINGER_W}u", l="0.13u", ng=FINGERS)
    rows = []
    for k in range(ROWS):
        trans = block.place(device, 0.0, k * ROW_PITCH)
        strips = [box for box in shapes(device, "Metal1", trans) if box.height() > 1.0]
        gates = shapes(device, "GatPoly", trans)
        rows.append((strips, gates))
    strips, gates = rows[0]
    active = gates[1:-1]
    bar_left = active[0].center().x - 0.15
    bar_right = active[-1].center().x + 0.15
    via_left = (active[0].center().x + active[1].center().x) / 2
    via_right = (active[-2].center().x + active[-1].center().x) / 2
    spine_left, spine_right = -1.0, WIDTH + 1.0

    # S/D strips: VIN at the ends and odd strips, VOUT at even strips
    for k, (strips, gates) in enumerate(rows):
        y0 = k * ROW_PITCH
        for i, strip in enumerate(strips):
            vin = i % 2 == 1 or i in (0, FINGERS)
            low = y0 + (2.7 if vin else 0.3)
            cx = strip.center().x
            block.box("Metal1", cx - 0.145, low, cx + 0.145, low + BAND)
            cuts(block, "Via1", cx, low + BAND / 2, 1, 4, 0.5)
        block.box("Metal2", 0.0, y0 + 0.3, WIDTH, y0 + 0.3 + BAND)
        block.box("Metal2", 0.0, y0 + 2.7, WIDTH, y0 + 2.7 + BAND)

    # gate bars: outside the first and last rows, shared between rows
    def stub(y):
        for vx, spine in ((via_left, spine_left), (via_right, spine_right)):
            cuts(block, "Via1", vx, y, 1, 1)
            block.box("Metal2", min(vx, spine) - 0.15, y - 0.15, max(vx, spine) + 0.15, y + 0.15)

    top = (ROWS - 1) * ROW_PITCH + FINGER_W
    gate_bar(block, bar_left, bar_right, -0.55, -0.15, active)
    stub(-0.35)
    gate_bar(block, bar_left, bar_right, top + 0.15, top + 0.55, active)
    stub(top + 0.35)
    for k in range(ROWS - 1):
        y0 = k * ROW_PITCH + FINGER_W
        gate_bar(block, bar_left, bar_right, y0 + 0.15, y0 + 0.85, active)
        stub(y0 + 0.5)

        # dummies: gate contacted between rows, onto the outer VIN strip
        for gate, strip in ((gates[0], strips[0]), (gates[-1], strips[-1])):
            gx = gate.center().x
            block.box("GatPoly", gate.left, y0 + 0.1, gate.right, y0 + 0.9)
            block.box("GatPoly", gx - 0.15, y0 + 0.35, gx + 0.15, y0 + 0.65)
            block.box("Cont", gx - 0.08, y0 + 0.42, gx + 0.08, y0 + 0.58)
            block.box("Metal1", strip.left, y0, strip.right, y0 + 1.0)
            block.box("Metal1", min(gx - 0.15, strip.left), y0 + 0.3, max(gx + 0.15, strip.right), y0 + 0.7)

    # ng spines on Metal2 at both row ends
    for spine in (spine_left, spine_right):
        block.box("Metal2", spine - 0.15, -0.5, spine + 0.15, top + 0.5)

    # well, implant and N-well ties (VIN) on both sides
    block.box("NWell", -3.0, -1.2, WIDTH + 3.0, top + 1.2)
    block.box("pSD", -0.18, -0.75, WIDTH + 0.18, top + 0.75)
    for x in (-2.4, WIDTH + 1.8):
        ntap(block, x, -0.5, x + 0.6, top + 0.5, along="y")
        block.box("Metal1", x + 0.02, top, x + 0.58, top + 1.6)
        block.via(x + 0.3, top + 1.4, "Metal1", "Metal4")

    # straps: Metal3 and Metal4 combs, VIN from the top bar, VOUT from the bottom bar
    for i in range(STRAPS):
        x = 0.71 + 2.6 * i + STRAP / 2
        net = "VOUT" if i % 2 == 0 else "VIN"
        if net == "VIN":
            y1, y2 = 2.7, top + 1.0
        else:
            y1, y2 = -0.6, (ROWS - 1) * ROW_PITCH + 0.3 + BAND
        for metal in ("Metal3", "Metal4"):
            block.box(metal, x - STRAP / 2, y1, x + STRAP / 2, y2)
        for k in range(ROWS):
            band = k * ROW_PITCH + (2.7 if net == "VIN" else 0.3) + BAND / 2
            cuts(block, "Via2", x, band, 4, 4)
            cuts(block, "Via3", x, band, 4, 4)
        end = top + 1.0 + BAR / 2 if net == "VIN" else -0.6 - BAR / 2
        cuts(block, "Via3", x, end, 4, 8)
    return top, (spine_left, spine_right)


# BLEED

def bleed(block, x0, y0, vout_x, vbb_x):
    """Four rows of 8 units over their substrate ties; returns the right end of the rows."""
    device = pcell("nmos", w="8u", l="2u", ng=8)
    right = x0
    for r in range(BLEED_ROWS):
        y = y0 + r * BLEED_PITCH
        base = y + 1.2
        trans = block.place(device, x0, base)
        strips = [box for box in shapes(device, "Metal1", trans)]
        gates = shapes(device, "GatPoly", trans)
        right = strips[-1].right
        tie_strip(block, "nmos", x0 - 1.0, right + 0.2, y)

        # sources onto the tie, drains up to the VOUT track
        track = base + 1.85
        for i, strip in enumerate(strips):
            cx = strip.center().x
            if i % 2 == 0:
                block.box("Metal1", strip.left, y + 0.25, strip.right, strip.bottom)
            else:
                block.box("Metal1", strip.left, strip.top, strip.right, track + 0.145)
                block.box("Metal1", cx - 0.145, track - 0.145, cx + 0.145, track + 0.145)
                cuts(block, "Via1", cx, track, 1, 1)
        block.box("Metal2", vout_x - 0.3, track - 0.15, strips[-2].center().x + 0.2, track + 0.15)
        cuts(block, "Via2", vout_x, track, 1, 1)

        # gate bar above the fingers, contacted over the last source strip, out to vbb
        gx = strips[-1].center().x
        bar = base + 1.0
        block.box("GatPoly", gates[0].left, bar + 0.2, gx + 0.15, bar + 0.5)
        for gate in gates:
            block.box("GatPoly", gate.left, gate.top - 0.05, gate.right, bar + 0.5)
        block.box("Cont", gx - 0.08, bar + 0.27, gx + 0.08, bar + 0.43)
        block.box("Metal1", gx - 0.15, bar + 0.22, gx + 0.9, bar + 0.48)
        block.via(gx + 0.7, bar + 0.35, "Metal1", "Metal2")
        block.box("Metal2", gx + 0.7, bar + 0.2, vbb_x, bar + 0.5)
        block.via(vbb_x, bar + 0.35, "Metal2", "Metal3")
    return right


# RB

def rb(block, x0, y0):
    """Straight rhigh segments joined end to end; returns the free ends (vbn, vbb)."""
    piece = pcell("rhigh", w="0.5u", l=f"{400.0 / RB_SEGMENTS:.3f}u", b="0")
    ends = []
    for k in range(RB_SEGMENTS):
        trans = block.place(piece, x0 + (RB_SEGMENTS - 1 - k) * RB_PITCH, y0)
        ends.append(shapes(piece, "Metal1", trans))
    for k in range(RB_SEGMENTS - 1):
        side = 1 if k % 2 == 0 else 0
        first, second = ends[k][side], ends[k + 1][side]
        block.box("Metal1", second.left, second.bottom, first.right, first.top)
    last = ends[-1][0 if RB_SEGMENTS % 2 == 0 else 1]
    return ends[0][0], last


# TOP

def pass_cell():
    block = Block("pass")
    top, spines = pass_array(block)

    # VIN bar on top, VOUT bar below
    vin_y1, vin_y2 = top + 1.0, top + 1.0 + BAR
    vout_y1, vout_y2 = -0.6 - BAR, -0.6
    bleed_x = WIDTH + 6.2
    vout_line = WIDTH + 4.2
    ck_x = bleed_x + 1.0
    for metal in ("Metal3", "Metal4"):
        block.box(metal, -2.6, vin_y1, WIDTH + 2.6, vin_y2)
        block.box(metal, -0.5, vout_y1, vout_line + 0.3, vout_y2)
    block.box("Metal4", WIDTH + 2.6, vin_y1, ck_x + CK_SIDE, vin_y2)
    block.pin("VIN", "Metal4", WIDTH / 2, vin_y2 - 0.3)
    block.pin("VOUT", "Metal4", WIDTH / 2, vout_y1 + 0.3)

    # ng out of the left spine, to the left edge on Metal3
    ng_y = ROW_PITCH + FINGER_W + 0.5
    block.box("Metal2", -3.4, ng_y - 0.15, spines[0], ng_y + 0.15)
    block.via(-3.2, ng_y, "Metal2", "Metal3")
    block.pin("ng", "Metal3", -3.2, ng_y)

    # Ck above the bleed: bottom plate VIN through Via4, top plate vbb out to the right
    ck_y = vin_y2 - 0.6 - CK_SIDE
    cap, plate = mim(block, CK_SIDE, ck_x, ck_y)
    x = ck_x + 0.5
    while x < ck_x + CK_SIDE - 0.4:
        cuts(block, "Via4", x, (vin_y1 + vin_y2) / 2, 1, 6, 0.6)
        x += 1.0
    vbb_x = plate.right + 2.6
    ck_mid = cap.center().y
    top_plate_exit(block, cap.right - 8.0, vbb_x + 1.3, ck_mid, vbb_x)
    block.via(vbb_x, ck_mid, "Metal3", "Metal5", 2, 2)

    # bleed under Ck, VOUT to the left, VSS ties on a Metal1 spine
    bleed_y = vout_y1
    bleed(block, bleed_x, bleed_y, vout_line, vbb_x)
    block.box("Metal3", vout_line - 0.3, vout_y1, vout_line + 0.3, bleed_y + (BLEED_ROWS - 1) * BLEED_PITCH + 3.2)
    spine = bleed_x - 0.85
    block.box("Metal1", spine - 0.15, bleed_y, spine + 0.15, bleed_y + (BLEED_ROWS - 1) * BLEED_PITCH + 0.5)
    block.via(spine + 0.5, bleed_y + 0.25, "Metal1", "Metal4", 2, 1)
    block.pin("VSS", "Metal4", spine + 0.5, bleed_y + 0.25)

    # Rb right of the exit: vbb end to the vbb line, vbn end to the bottom edge
    vbn_end, vbb_end = rb(block, vbb_x + 2.0, bleed_y + 1.6)
    for end, net in ((vbb_end, "vbb"), (vbn_end, "vbn")):
        cx = end.center().x
        block.box("Metal1", end.left, bleed_y + 0.3, end.right, end.top)
        block.via(cx, bleed_y + 0.5, "Metal1", "Metal3")
        if net == "vbb":
            block.box("Metal3", vbb_x - 0.2, bleed_y + 0.3, cx, bleed_y + 0.7)
        else:
            block.box("Metal3", cx - 0.19, bleed_y, cx + 0.19, bleed_y + 0.7)
            block.pin("vbn", "Metal3", cx, bleed_y + 0.2)
    block.box("Metal3", vbb_x - 0.2, bleed_y + 0.3, vbb_x + 0.2, ck_mid)
    return block


if __name__ == "__main__":
    write(pass_cell())
