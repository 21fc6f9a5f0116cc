#!/usr/bin/env python3
import argparse
import gzip
import math
import os
import sys

import klayout.db as db
import numpy as np

# KIT LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# KIT RULES
LU_B = 20.0  # um, N+ area to substrate tie

WIDE_RULES = [  # rule, layer, width above, run above, space (um)
    ("M1.e", "metal1", 0.30, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]

# Spaces up to 2 um beyond the rule value are measured for the margin. A wide line whose
# neighbours all lie farther away is reported as clear.
SEARCH_BEYOND = 2.0  # um

TOLERANCE = 0.001  # um, LU.b distance found to within

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


# READING

def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as handle:
        start = handle.read(4)
    if start[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as handle:
                start = handle.read(4)
        except OSError as error:
            raise LayoutError(f"{path}: unreadable gzip stream ({error})")
    if start != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LATCH-UP LU.b

def edge_array(region):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y]
                     for edge in region.edges().each()], dtype=float).reshape(-1, 4)


def nearest(points, edges, chunk=2048):
    start = edges[:, :2]
    direction = edges[:, 2:] - start
    length2 = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        relative = points[first:first + chunk, None, :] - start[None]
        t = np.clip((relative * direction).sum(axis=2) / length2, 0.0, 1.0)
        offset = relative - t[..., None] * direction
        result[first:first + chunk] = np.sqrt((offset ** 2).sum(axis=2)).min(axis=1)
    return result


def triangles(polygon):
    found = []
    for piece in db.Region(polygon).decompose_convex_to_region().each():
        hull = [(point.x, point.y) for point in piece.each_point_hull()]
        found.extend((hull[0], hull[k], hull[k + 1]) for k in range(1, len(hull) - 1))
    return np.array(found, dtype=float)


def farthest(polygon, edges, tolerance):
    # No N+ point lies inside a tie (one is outside pSD, the other inside), so the distance
    # is taken to the tie boundary. It moves no faster than the point, which bounds a
    # triangle by its centroid value plus its radius and drops it once it cannot win.
    corners = np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)
    values = nearest(corners, edges)
    best = values.max()
    place = corners[values.argmax()]
    pieces = triangles(polygon)

    while len(pieces):
        centroids = pieces.mean(axis=1)
        radii = np.sqrt(((pieces - centroids[:, None]) ** 2).sum(axis=2)).max(axis=1)
        values = nearest(centroids, edges)
        if values.max() > best:
            best = values.max()
            place = centroids[values.argmax()]
        pieces = pieces[values + radii > best + tolerance]

        a, b, c = pieces[:, 0], pieces[:, 1], pieces[:, 2]
        ab, bc, ca = (a + b) / 2, (b + c) / 2, (c + a) / 2
        pieces = np.concatenate([np.stack(vertices, axis=1) for vertices in
                                 ((a, ab, ca), (ab, b, bc), (ca, bc, c), (ab, bc, ca))])
    return best, place


def latchup(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, NWELL) - flat(layout, cell, PWELL_BLOCK)

    # N+ is Activ without pSD or nSD:block, and a tie is Activ under pSD, each in the
    # p-substrate outside NWell and PWell:block. As in the kit deck, no contact is required.
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        raise LayoutError("LU.b has nothing to judge: no N+ area outside a well")

    areas = list(nplus.merged().each())
    if ties.is_empty():
        return math.inf, [(area.bbox().center().to_dtype(dbu), area.bbox(), math.inf)
                          for area in areas]

    edges = edge_array(ties)
    boxes = np.column_stack([np.minimum(edges[:, 0], edges[:, 2]),
                             np.minimum(edges[:, 1], edges[:, 3]),
                             np.maximum(edges[:, 0], edges[:, 2]),
                             np.maximum(edges[:, 1], edges[:, 3])])
    worst = 0.0
    violations = []
    for area in areas:
        box = area.bbox()
        corners = np.array([(point.x, point.y) for point in area.each_point_hull()], dtype=float)
        reach = nearest(corners, edges).min() + math.hypot(box.width(), box.height())
        near = ((boxes[:, 0] <= box.right + reach) & (boxes[:, 2] >= box.left - reach)
                & (boxes[:, 1] <= box.top + reach) & (boxes[:, 3] >= box.bottom - reach))
        distance, point = farthest(area, edges[near], TOLERANCE / dbu)
        distance *= dbu
        worst = max(worst, distance)
        if distance > LU_B:
            violations.append((db.DPoint(point[0] * dbu, point[1] * dbu), box, distance))
    return worst, violations


# WIDE-METAL SPACING

def wide_metal(layout, cell):
    dbu = layout.dbu
    ind = flat(layout, cell, IND)
    margins = {layer: None for layer in METALS}
    judged = {layer: False for layer in METALS}
    violations = []

    metals = {layer: flat(layout, cell, METALS[layer]) for layer in METALS}

    for rule, layer, width, run, space in WIDE_RULES:
        metal = metals[layer]
        body = metal - ind if layer == "topmetal2" else metal
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue
        judged[layer] = True

        # Run above the limit, as the kit deck's projection_limits(run + 1 nm, nil).
        projection = math.floor(run / dbu + 1e-6) + 1
        required = round(space / dbu)
        found = []
        # Unshielded: with shielding, each wide line's own copy in `metal` hid a second wide line
        # facing it, so two wide lines at any space passed.
        for distance in (required, round((space + SEARCH_BEYOND) / dbu)):
            pairs = metal.separation_check(wide, distance, False, db.Region.Euclidian,
                                           None, projection, None, False)
            found.extend(pairs.each())
            if distance == required:
                violations.extend((rule, pair.bbox(), pair.distance() * dbu, space)
                                  for pair in pairs.each())
        for pair in found:
            margin = pair.distance() * dbu - space
            if margins[layer] is None or margin < margins[layer]:
                margins[layer] = margin

    if not any(judged.values()):
        raise LayoutError("wide-metal spacing has nothing to judge: no wide line on "
                          "Metal1 to Metal5 or TopMetal2")
    return margins, judged, violations


# REPORT

def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def judge_cell(path, cell_name, no_nplus):
    """Prints the figures of one cell; returns 0 (rules hold), 1 (broken) or 2 (can't judge)."""
    try:
        layout, cell = load(path, cell_name)
    except LayoutError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    if cell.bbox().empty():
        print(f"rules.py: error: cell {cell.name} is empty", file=sys.stderr)
        return 2

    errors = []
    broken = []
    lines = [f"== {cell.name} ({path})"]

    try:
        distance, far_areas = latchup(layout, cell)
        lines.append(f"lu_b_max_distance_um = {distance:.3f}")
        for point, box, area_distance in far_areas:
            where = f"({point.x:.3f}, {point.y:.3f}) um"
            if math.isinf(area_distance):
                lines.append(f"violation LU.b at {where}: N+ area {place(box, dbu)} "
                             "has no substrate tie in the layout")
            else:
                lines.append(f"violation LU.b at {where}: N+ area {place(box, dbu)} lies "
                             f"{area_distance:.3f} um from the nearest substrate tie, "
                             f"above {LU_B:g} um")
        if far_areas:
            broken.append("LU.b")
    except LayoutError as error:
        if cell.name in no_nplus and "no N+ area" in str(error):
            lines.append("lu_b: no N+ area outside a well, as declared by --no-nplus")
        else:
            errors.append(str(error))

    try:
        margins, judged, spaces = wide_metal(layout, cell)
        for layer in METALS:
            if margins[layer] is not None:
                lines.append(f"wide_space_margin_{layer}_um = {margins[layer]:.3f}")
            elif judged[layer]:
                lines.append(f"wide_space_{layer}: clear, no neighbour of a wide line within "
                             f"{SEARCH_BEYOND:g} um beyond the required space")
            else:
                lines.append(f"wide_space_{layer}: no wide line")
        for rule, box, space, required in spaces:
            lines.append(f"violation {rule} at {place(box, dbu)}: space {space:.3f} um, "
                         f"below {required:g} um")
        if spaces:
            broken.append("wide-metal spacing")
    except LayoutError as error:
        errors.append(str(error))

    print("\n".join(lines))
    for error in errors:
        print(f"rules.py: error: {cell.name}: {error}", file=sys.stderr)
    if errors:
        return 2
    if broken:
        print(f"broken in {cell.name}: " + ", ".join(broken))
        return 1
    print(f"{cell.name}: LU.b and wide-metal spacing hold")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on flattened GDS cells.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to judge (default: the single top cell of each file)")
    parser.add_argument("--no-nplus", action="append", default=[], metavar="CELL",
                        help="a cell drawn without N+ outside a well (a capacitor), where LU.b has nothing to judge")
    arguments = parser.parse_args(argv)

    codes = [judge_cell(path, arguments.cell, arguments.no_nplus) for path in arguments.gds]
    return max(codes)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
