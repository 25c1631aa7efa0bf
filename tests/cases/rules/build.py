import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def ring(self, layer, x1, y1, x2, y2, width):
        outer = db.DPolygon(db.DBox(x1 - width, y1 - width, x2 + width, y2 + width))
        outer.insert_hole(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(outer)

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    # metal cases carry one N+ area 2 um from its tie, well away from the metal
    def substrate(self):
        self.tie(-100, -100, -99, -99)
        self.nplus(-98, -100, -97, -99)

    def write(self, path):
        self.layout.write(path)


# LU.b

def tie_far(distance):
    case = Case()
    case.tie(-2, 0, 0, 2)
    case.nplus(1, 0, distance, 2)
    return case


def tie_diagonal():
    # the far corner is 12 um right and 16 um up from the tie's corner, so 20 um away
    case = Case()
    case.tie(-1, -1, 0, 0)
    case.nplus(1, 1, 12, 16)
    return case


def two_areas(left, right):
    case = Case()
    case.tie(-1, 0, 1, 2)
    case.nplus(-1 - left, 0, -2, 2)
    case.nplus(2, 0, 1 + right, 2)
    return case


def guard_ring():
    # an N+ area 28 by 8 um in a ring whose hole is 30 by 10 um: 5 um from its centre line
    case = Case()
    case.ring(ACTIV, 0, 0, 30, 10, 1)
    case.ring(PSD, 0.1, 0.1, 29.9, 9.9, 1.2)
    case.nplus(1, 1, 29, 9)
    return case


def ignored_areas():
    # a p+ area in an NWell 2 um off, an N+ area in an NWell and an area under
    # nSD.block far off: none of them counts, the tie 19 um off does
    case = Case()
    case.tie(-2, 0, 0, 2)
    case.nplus(1, 0, 19, 2)
    case.box(ACTIV, 1, 4, 5, 6)
    case.box(PSD, 0.9, 3.9, 5.1, 6.1)
    case.box(NWELL, 0, 3, 6, 7)
    case.box(ACTIV, 100, 0, 104, 2)
    case.box(NWELL, 99, -1, 105, 3)
    case.box(ACTIV, -100, 0, -96, 2)
    case.box(NSD_BLOCK, -101, -1, -95, 3)
    return case


# space beside wide lines

def metal1_space(space):
    case = Case()
    case.substrate()
    case.box(METAL1, 0, 0, 1, 20)
    case.box(METAL1, 1 + space, 0, 1.2 + space, 20)
    return case


def metal1_threshold():
    # a line exactly 0.3 um wide is not wide, a 0.32 um one is
    case = Case()
    case.substrate()
    case.box(METAL1, 0, 0, 0.3, 20)
    case.box(METAL1, 0.49, 0, 0.69, 20)
    case.box(METAL1, 10, 0, 10.32, 20)
    case.box(METAL1, 10.57, 0, 10.77, 20)
    return case


def metal1_sides(left, right):
    case = Case()
    case.substrate()
    case.box(METAL1, -left - 0.2, 0, -left, 20)
    case.box(METAL1, 0, 0, 1, 20)
    case.box(METAL1, 1 + right, 0, 1.2 + right, 20)
    return case


def metal1_two_lines(first, second):
    case = Case()
    case.substrate()
    case.box(METAL1, 0, 0, 1, 20)
    case.box(METAL1, 1 + first, 0, 1.2 + first, 20)
    case.box(METAL1, 10, 0, 11, 20)
    case.box(METAL1, 11 + second, 0, 11.2 + second, 20)
    return case


def metal1_wide_pair():
    # both lines wide, 0.2 um apart
    case = Case()
    case.substrate()
    case.box(METAL1, 0, 0, 1, 20)
    case.box(METAL1, 1.2, 0, 2.2, 20)
    return case


def metal1_notch():
    # a U of one polygon: the wide leg faces its own narrow leg 0.2 um away
    case = Case()
    case.substrate()
    shape = db.DPolygon([db.DPoint(0, 0), db.DPoint(1.4, 0), db.DPoint(1.4, 20), db.DPoint(1.2, 20),
                         db.DPoint(1.2, 0.5), db.DPoint(1, 0.5), db.DPoint(1, 20), db.DPoint(0, 20)])
    case.top.shapes(case.layout.layer(*METAL1)).insert(shape)
    return case


def metal2_run(run):
    # a 0.23 um space over the given run, and 0.5 um beside a long line
    case = Case()
    case.substrate()
    case.box(METAL2, 0, 0, 1, 20)
    case.box(METAL2, 1.23, 5, 1.43, 5 + run)
    case.box(METAL2, -0.7, 0, -0.5, 20)
    return case


def metal2_wide_pair(run):
    # two lines 12 um wide and 0.4 um apart, side by side over the given run
    case = Case()
    case.substrate()
    case.box(METAL2, 0, 0, 12, 30)
    case.box(METAL2, 12.4, 30 - run, 24.4, 60 - run)
    return case


def metal_layers(metal3, metal5):
    case = Case()
    case.substrate()
    case.box(METAL3, 0, 0, 1, 20)
    case.box(METAL3, 1 + metal3, 0, 1.2 + metal3, 20)
    case.box(METAL5, 0, 0, 1, 20)
    case.box(METAL5, 1 + metal5, 0, 1.2 + metal5, 20)
    return case


def topmetal2(width, run):
    # a line of the given width and 80 um long, 4 um from a 2 um line over the given run
    case = Case()
    case.substrate()
    case.box(TOPMETAL2, 0, 0, width, 80)
    case.box(TOPMETAL2, width + 4, 0, width + 6, run)
    return case


# cases that must fail

def empty_layout():
    case = Case()
    case.layout.delete_cell(case.top.cell_index())
    return case


def metal_only():
    case = Case()
    case.box(METAL1, 0, 0, 1, 20)
    return case


def no_tie():
    case = Case()
    case.nplus(0, 0, 2, 2)
    return case


def two_tops():
    case = Case()
    case.substrate()
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    return case


CASES = {
    "tie_19": lambda: tie_far(19),
    "tie_21": lambda: tie_far(21),
    "tie_diagonal": tie_diagonal,
    "areas_5_15": lambda: two_areas(5, 15),
    "areas_15_5": lambda: two_areas(15, 5),
    "guard_ring": guard_ring,
    "ignored_areas": ignored_areas,
    "metal1_021": lambda: metal1_space(0.21),
    "metal1_023": lambda: metal1_space(0.23),
    "metal1_threshold": metal1_threshold,
    "metal1_sides_025_05": lambda: metal1_sides(0.25, 0.5),
    "metal1_sides_05_025": lambda: metal1_sides(0.5, 0.25),
    "metal1_lines_05_025": lambda: metal1_two_lines(0.5, 0.25),
    "metal1_lines_025_05": lambda: metal1_two_lines(0.25, 0.5),
    "metal1_wide_pair": metal1_wide_pair,
    "metal1_notch": metal1_notch,
    "metal2_run_09": lambda: metal2_run(0.9),
    "metal2_run_11": lambda: metal2_run(1.1),
    "metal2_wide10_run_20": lambda: metal2_wide_pair(20),
    "metal2_wide10_run_9": lambda: metal2_wide_pair(9),
    "metal_3_5_05_03": lambda: metal_layers(0.5, 0.3),
    "metal_3_5_03_05": lambda: metal_layers(0.3, 0.5),
    "topmetal2_run_60": lambda: topmetal2(6, 60),
    "topmetal2_run_40": lambda: topmetal2(6, 40),
    "topmetal2_width_5": lambda: topmetal2(5, 60),
    "empty_layout": empty_layout,
    "metal_only": metal_only,
    "no_tie": no_tie,
    "two_tops": two_tops,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, build in CASES.items():
        build().write(os.path.join(folder, f"{name}.gds"))

    # a GDS cut short, and files that are no GDS at all
    with open(os.path.join(folder, "tie_19.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[:len(whole) // 2])
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is not a layout\n")
    open(os.path.join(folder, "empty.gds"), "w").close()


if __name__ == "__main__":
    main(sys.argv[1])
