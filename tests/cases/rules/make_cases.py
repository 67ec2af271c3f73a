import os
import random
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

PSD_OVER = 0.18
CONT_SIZE = 0.16


def nm(um):
    return round(um * 1000)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def ptap(self, x0, y0, x1, y1, cell=None):
        self.box(ACTIV, x0, y0, x1, y1, cell)
        self.box(PSD, x0 - PSD_OVER, y0 - PSD_OVER, x1 + PSD_OVER, y1 + PSD_OVER, cell)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        self.box(CONT, cx - CONT_SIZE / 2, cy - CONT_SIZE / 2, cx + CONT_SIZE / 2, cy + CONT_SIZE / 2, cell)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.top.name + ".gds"))


def n_plus_from_tie(name, far):
    case = Case(name)
    case.ptap(-1, 0, 0, 1)
    case.box(ACTIV, 1, 0, far, 1)
    return case


def strip(name):
    case = Case(name)
    case.ptap(-1, 0, 0, 0.5)
    case.box(ACTIV, 1, 0, 61, 0.5)
    return case


def two_strips(name, far_first):
    case = Case(name)
    strips = [(0, 15), (100, 25)]
    if far_first:
        strips.reverse()
    for y, far in strips:
        case.ptap(-1, y, 0, y + 1)
        case.box(ACTIV, 1, y, far, y + 1)
    return case


def hand(name):
    case = Case(name)
    case.ptap(0, 0, 1, 1)
    case.box(ACTIV, 4, 3, 16, 9)
    return case


def hand_placed(name):
    case = Case(name)
    inner = case.layout.create_cell("hand_inner")
    case.ptap(0, 0, 1, 1, inner)
    case.box(ACTIV, 4, 3, 16, 9, inner)
    turn = db.Trans(db.Trans.R90, db.Vector(nm(100), nm(50)))
    case.top.insert(db.CellInstArray(inner.cell_index(), turn))
    return case


def half_in_nwell(name):
    case = Case(name)
    case.ptap(-2, 0, -1, 1)
    case.box(ACTIV, 0, 0, 30, 1)
    case.box(NWELL, 10, -5, 40, 5)
    return case


def gated_tie(name):
    case = Case(name)
    case.ptap(-1, 0, 0, 1)
    case.box(GATPOLY, -0.7, -0.5, -0.3, 1.5)
    case.box(ACTIV, 1, 0, 5, 1)
    return case


def tie_at_device_corner(name):
    case = Case(name)
    case.ptap(-1, 0, 0, 1)
    case.box(ACTIV, -2, 1, -1, 2)
    case.box(GATPOLY, -1.7, 0.5, -1.3, 2.5)
    case.box(ACTIV, 1, 0, 5, 1)
    return case


def drawn_nsd(name):
    case = hand(name)
    case.box(NSD, 5, 4, 6, 5)
    return case


def beside(name, layer, width, length, gap, neighbour=0.2, start=0.0, run=None):
    """A line of the given width along y and a neighbour `gap` to its right over `run` from `start`."""
    case = Case(name)
    case.box(layer, 0, 0, width, length)
    run = length if run is None else run
    case.box(layer, width + gap, start, width + gap + neighbour, start + run)
    return case


def two_gaps(name, layer, smaller_first):
    case = Case(name)
    case.box(layer, 0, 0, 1, 10)
    neighbours = [(1.2, 1.4), (-0.41, -0.21)]
    if not smaller_first:
        neighbours.reverse()
    for x0, x1 in neighbours:
        case.box(layer, x0, 0, x1, 10)
    return case


def abutted_neighbour(name):
    case = Case(name)
    case.box(METAL1, 0, 0, 1, 10)
    case.box(METAL1, 1.215, 2, 1.415, 2.9)
    case.box(METAL1, 1.215, 2.9, 1.415, 3.8)
    return case


def jogged_neighbour(name):
    case = Case(name)
    case.box(METAL1, 0, 0, 1, 10)
    case.box(METAL1, 1.215, 2, 1.415, 2.9)
    case.box(METAL1, 1.21, 2.9, 1.41, 3.8)
    return case


def inductor(name):
    case = beside(name, TOPMETAL2, 6, 60, 4.995, neighbour=2)
    case.box(IND, -10, -10, 30, 70)
    return case


def two_tops(name):
    case = hand(name)
    other = case.layout.create_cell("other_top")
    case.box(ACTIV, 0, 0, 1, 1, other)
    return case


def empty(name):
    return Case(name)


CASES = {
    "lu_b_inside": lambda n: n_plus_from_tie(n, 19.995),
    "lu_b_outside": lambda n: n_plus_from_tie(n, 20.005),
    "lu_b_strip": strip,
    "lu_b_two_near_first": lambda n: two_strips(n, False),
    "lu_b_two_far_first": lambda n: two_strips(n, True),
    "lu_b_hand": hand,
    "lu_b_hand_placed": hand_placed,
    "lu_b_half_in_nwell": half_in_nwell,
    "lu_b_gated_tie": gated_tie,
    "lu_b_tie_at_device_corner": tie_at_device_corner,
    "lu_b_drawn_nsd": drawn_nsd,
    "m1e_inside": lambda n: beside(n, METAL1, 1, 10, 0.22),
    "m1e_outside": lambda n: beside(n, METAL1, 1, 10, 0.215),
    "m1e_narrow": lambda n: beside(n, METAL1, 0.3, 10, 0.215),
    "m1e_short_run": lambda n: beside(n, METAL1, 1, 10, 0.215, start=2, run=1),
    "m1e_both_wide": lambda n: beside(n, METAL1, 1, 10, 0.215, neighbour=1),
    "m1e_two_smaller_first": lambda n: two_gaps(n, METAL1, True),
    "m1e_two_smaller_last": lambda n: two_gaps(n, METAL1, False),
    "m1e_abutted": abutted_neighbour,
    "m1e_jogged": jogged_neighbour,
    "mne_inside": lambda n: beside(n, METAL2, 1, 10, 0.24),
    "mne_outside": lambda n: beside(n, METAL2, 1, 10, 0.235),
    "mne_narrow": lambda n: beside(n, METAL2, 0.39, 10, 0.235),
    "mne_short_run": lambda n: beside(n, METAL2, 1, 10, 0.235, start=2, run=1),
    "mne_metal5_outside": lambda n: beside(n, METAL5, 1, 10, 0.235),
    "m1f_inside": lambda n: beside(n, METAL1, 12, 20, 0.6, neighbour=1),
    "m1f_outside": lambda n: beside(n, METAL1, 12, 20, 0.595, neighbour=1),
    "m1f_narrow": lambda n: beside(n, METAL1, 10, 20, 0.595, neighbour=1),
    "m1f_short_run": lambda n: beside(n, METAL1, 12, 20, 0.595, neighbour=1, start=5, run=10),
    "mnf_inside": lambda n: beside(n, METAL3, 12, 20, 0.6, neighbour=1),
    "mnf_outside": lambda n: beside(n, METAL3, 12, 20, 0.595, neighbour=1),
    "tm2br_inside": lambda n: beside(n, TOPMETAL2, 6, 60, 5.0, neighbour=2),
    "tm2br_outside": lambda n: beside(n, TOPMETAL2, 6, 60, 4.995, neighbour=2),
    "tm2br_narrow": lambda n: beside(n, TOPMETAL2, 5, 60, 4.995, neighbour=2),
    "tm2br_short_run": lambda n: beside(n, TOPMETAL2, 6, 60, 4.995, neighbour=2, start=5, run=50),
    "tm2br_over_ind": inductor,
    "two_tops": two_tops,
    "empty": empty,
}


def main(argv):
    if len(argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, make in CASES.items():
        make(name).write(folder)

    # a fixed seed, so that the same bytes are written on every run
    noise = random.Random(7)
    with open(os.path.join(folder, "garbled.gds"), "wb") as out:
        out.write(bytes(noise.randrange(256) for _ in range(4096)))

    missing = os.path.join(folder, "missing.gds")
    if os.path.exists(missing):
        os.remove(missing)
    print(f"make_cases: {len(CASES) + 1} cases in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
