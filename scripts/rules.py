import heapq
import itertools
import math
import os
import sys

import klayout.db as db
import numpy as np

USAGE = "usage: rules.py LAYOUT.gds [CELL]"

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = ("Metal1", (8, 0))
METALN = [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]
TOPMETAL2 = ("TopMetal2", (134, 0))

# SG13G2 Layout Rules, section 7.2.2 (um)
LU_B = 20.0

# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
# rule, layers, width and parallel run above which the rule applies, and the least space (um)
SPACING = [
    ("M1.e", [METAL1], 0.3, 1.0, 0.22),
    ("Mn.e", METALN, 0.39, 1.0, 0.24),
    ("M1.f", [METAL1], 10.0, 10.0, 0.6),
    ("Mn.f", METALN, 10.0, 10.0, 0.6),
    ("TM2.bR", [TOPMETAL2], 5.0, 50.0, 5.0),
]

# neighbours are looked for up to this far beyond the limit (um)
SEARCH = 2.0

# the search for the farthest N+ point stops once no part left can lie more than this beyond it (nm)
SETTLE = 0.5


class Refused(Exception):
    pass


class Scale:
    def __init__(self, dbu):
        self.dbu = dbu
        self.per_nm = 0.001 / dbu
        if self.per_nm < 1 - 1e-9 or abs(self.per_nm - round(self.per_nm)) > 1e-6:
            raise Refused(f"database unit {dbu} um does not divide 1 nm")

    def units(self, um):
        return round(um / self.dbu)

    def um(self, units):
        return units * self.dbu


def read(path, name):
    if not os.path.isfile(path):
        raise Refused(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Refused(f"{path} cannot be read: {error}")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Refused(f"{path} has {len(tops)} top cells, so the cell must be named")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise Refused(f"{path} has no cell named {name}")
    if cell.bbox().empty():
        raise Refused(f"cell {cell.name} in {path} is empty")
    return layout, cell


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def verdict(cell, rule, figure, limit, margin, at, passed):
    x, y = at
    word = "pass" if passed else "FAIL"
    return (
        f"{cell} {rule}: {figure:.3f} um, limit {limit:.3f} um, margin {margin + 0.0:.3f} um, "
        f"at ({x:.3f}, {y:.3f}) um, {word}"
    )


# LU.b

class Ties:
    def __init__(self, region):
        starts, ax, ay, bx, by = [], [], [], [], []
        for polygon in region.each_merged():
            for piece in polygon.decompose_convex():
                points = [(p.x, p.y) for p in piece.each_point()]
                starts.append(len(ax))
                for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
                    ax.append(x0)
                    ay.append(y0)
                    bx.append(x1)
                    by.append(y1)
        self.starts = np.array(starts)
        self.ax = np.array(ax, dtype=float)
        self.ay = np.array(ay, dtype=float)
        self.ex = np.array(bx, dtype=float) - self.ax
        self.ey = np.array(by, dtype=float) - self.ay
        self.length = np.maximum(self.ex**2 + self.ey**2, 1e-12)

    # a row for each point, a column for each convex piece
    def distances(self, points):
        xs = np.array([p[0] for p in points], dtype=float)[:, None]
        ys = np.array([p[1] for p in points], dtype=float)[:, None]
        t = np.clip(((xs - self.ax) * self.ex + (ys - self.ay) * self.ey) / self.length, 0.0, 1.0)
        gaps = np.hypot(xs - self.ax - t * self.ex, ys - self.ay - t * self.ey)
        return np.minimum.reduceat(gaps, self.starts, axis=1)


# (y0, y1, left and right x at y0, left and right x at y1)
def trapezoids(region):
    found = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            points = [(p.x, p.y) for p in piece.each_point()]
            y0 = min(y for _, y in points)
            y1 = max(y for _, y in points)
            low = [x for x, y in points if y == y0]
            high = [x for x, y in points if y == y1]
            found.append((float(y0), float(y1), float(min(low)), float(max(low)), float(min(high)), float(max(high))))
    return found


def corners(cell):
    y0, y1, a0, b0, a1, b1 = cell
    return [(a0, y0), (b0, y0), (b1, y1), (a1, y1)]


def reach(rows):
    # distance to a convex piece is convex, so over a convex cell it peaks at a corner
    return rows.max(axis=0).min()


def farthest(cells, ties, settle):
    best = [-math.inf, 0.0, 0.0]
    order = itertools.count()
    heap = []
    ceiling = -math.inf

    def note(points, rows):
        near = rows.min(axis=1)
        i = int(np.argmax(near))
        if near[i] > best[0]:
            best[:] = [float(near[i]), points[i][0], points[i][1]]

    def keep(cell, rows):
        nonlocal ceiling
        bound = float(reach(rows))
        if bound > best[0] + settle:
            heapq.heappush(heap, (-bound, next(order), cell, rows))
        else:
            ceiling = max(ceiling, bound)

    for cell in cells:
        points = corners(cell)
        rows = ties.distances(points)
        note(points, rows)
        keep(cell, rows)

    while heap:
        bound = -heap[0][0]
        if bound <= best[0] + settle:
            ceiling = max(ceiling, bound)
            break
        _, _, (y0, y1, a0, b0, a1, b1), (r0, r1, r2, r3) = heapq.heappop(heap)
        ym = (y0 + y1) / 2
        low, high, left, right = (a0 + b0) / 2, (a1 + b1) / 2, (a0 + a1) / 2, (b0 + b1) / 2
        points = [(low, y0), (high, y1), (left, ym), (right, ym)]
        mb, mt, ml, mr = ties.distances(points)
        note(points, np.array([mb, mt, ml, mr]))

        across = [
            ((y0, y1, a0, low, a1, high), np.array([r0, mb, mt, r3])),
            ((y0, y1, low, b0, high, b1), np.array([mb, r1, r2, mt])),
        ]
        along = [
            ((y0, ym, a0, b0, left, right), np.array([r0, r1, mr, ml])),
            ((ym, y1, left, right, a1, b1), np.array([ml, mr, r2, r3])),
        ]
        # split whichever way lowers the larger bound, so that a ridge of equal distance is narrowed
        # rather than cut into ever shorter pieces along it
        worst_across = max(reach(rows) for _, rows in across)
        worst_along = max(reach(rows) for _, rows in along)
        if worst_across == worst_along:
            wide = max(b0 - a0, b1 - a1) >= y1 - y0
            halves = across if wide else along
        else:
            halves = across if worst_across < worst_along else along
        for cell, rows in halves:
            keep(cell, rows)

    return best, max(ceiling, best[0])


def lu_b(layout, cell, scale):
    activ = flat(layout, cell, ACTIV)
    for spec, name in [(NSD, "nSD"), (NSD_BLOCK, "nSD:block"), (PWELL, "PWell"), (PWELL_BLOCK, "PWell:block")]:
        over = flat(layout, cell, spec) & activ
        if not over.is_empty():
            box = over.bbox()
            raise Refused(
                f"{cell.name}: {name} over Activ at ({scale.um(box.left):.3f}, {scale.um(box.bottom):.3f}) um "
                "changes the derived N+ or PWell, which is not supported"
            )
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)

    # SG13G2 Layout Rules, section 4.2, with neither nSD:block nor PWell layers drawn
    n_plus = (activ - psd) - nwell
    if n_plus.is_empty():
        return [f"{cell.name} LU.b: no N+ Activ outside NWell, nothing to measure"], True

    # a tie is an island of Activ that holds a whole Cont and that no GatPoly crosses, as in layout::ties
    islands = activ.dup()
    islands.min_coherence = True
    islands.merge()
    islands = islands.covering(flat(layout, cell, CONT)).not_overlapping(flat(layout, cell, GATPOLY))
    ties = (islands & psd) - nwell
    if ties.is_empty():
        box = n_plus.bbox()
        return [
            f"{cell.name} LU.b: N+ Activ outside NWell at ({scale.um(box.left):.3f}, {scale.um(box.bottom):.3f}) um "
            "has no substrate tie, FAIL"
        ], False

    (distance, x, y), bound = farthest(trapezoids(n_plus), Ties(ties), SETTLE * scale.per_nm)
    # the verdict goes by the bound, so a figure less than SETTLE under the limit can still fail
    figure = scale.um(distance)
    passed = scale.um(bound) <= LU_B + 1e-9
    text = verdict(cell.name, "LU.b", figure, LU_B, LU_B - round(figure, 3), (scale.um(x), scale.um(y)), passed)
    return [text], passed


# wide-line spacing

# middle of the space, and of the common run where the edges are parallel
def midpoint(pair):
    a, b = pair.first, pair.second
    ax, ay, bx, by = a.p1.x, a.p1.y, a.p2.x, a.p2.y
    dx, dy = bx - ax, by - ay
    if dx * (b.p2.y - b.p1.y) - dy * (b.p2.x - b.p1.x) == 0 and (dx or dy):
        length = dx * dx + dy * dy
        ts = sorted(((p.x - ax) * dx + (p.y - ay) * dy) / length for p in (b.p1, b.p2))
        t = (max(0.0, ts[0]) + min(1.0, ts[1])) / 2
        x, y = ax + t * dx, ay + t * dy
        ex, ey = b.p2.x - b.p1.x, b.p2.y - b.p1.y
        s = ((x - b.p1.x) * ex + (y - b.p1.y) * ey) / (ex * ex + ey * ey)
        return (x + b.p1.x + s * ex) / 2, (y + b.p1.y + s * ey) / 2
    box = pair.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def spacing(layout, cell, scale, rule, layer, width, run, limit):
    name, spec = layer
    label = f"{rule} {name}"
    metal = flat(layout, cell, spec)
    if metal.is_empty():
        return f"{cell.name} {label}: no {name}, nothing to measure", True
    half = scale.units(width / 2)
    if abs(half * 2 * scale.dbu - width) > 1e-9:
        raise Refused(f"{rule}: width {width} um is not a whole number of database units")
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return f"{cell.name} {label}: no line wider than {width:g} um, nothing to measure", True

    # shielding stays off, because each wide line lies in both inputs and its own copy would shield it
    # from a wide neighbour
    search = limit + SEARCH
    pairs = metal.separation_check(
        wide, scale.units(search), False, db.Metrics.Euclidian, None, scale.units(run) + 1, None, False
    )
    if pairs.is_empty():
        return (
            f"{cell.name} {label}: no neighbour within {search:.3f} um of a line wider than {width:g} um "
            f"over a run above {run:g} um"
        ), True

    worst = min(pairs.each(), key=lambda p: (p.distance(), midpoint(p)))
    x, y = midpoint(worst)
    space = worst.distance()
    limit_units = scale.units(limit)
    passed = space >= limit_units
    text = verdict(cell.name, label, scale.um(space), limit, scale.um(space - limit_units), (scale.um(x), scale.um(y)), passed)
    return text, passed


def measure(path, name):
    layout, cell = read(path, name)
    scale = Scale(layout.dbu)
    lines, passed = lu_b(layout, cell, scale)

    ind = flat(layout, cell, IND)
    if not (ind & flat(layout, cell, TOPMETAL2[1])).is_empty():
        raise Refused(f"{cell.name}: TopMetal2 over IND, where TM2.bR does not apply, is not supported")

    for rule, layers, width, run, limit in SPACING:
        for layer in layers:
            text, ok = spacing(layout, cell, scale, rule, layer, width, run, limit)
            lines.append(text)
            passed = passed and ok
    return lines, passed


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        lines, passed = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except Refused as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: {argv[1]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for text in lines:
        print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
