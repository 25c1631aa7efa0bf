import math
import sys

import klayout.db as db

# gds layer and datatype of the ihp-sg13g2 layers read
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# classes of wide line: name, layers, lines wider than this (um), parallel run above this (um)
WIDE_LINES = [
    ("metal1_wide", ["Metal1"], 0.3, 1.0),
    ("metal1_wide10", ["Metal1"], 10.0, 10.0),
    ("metal2to5_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0),
    ("metal2to5_wide10", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0),
    ("topmetal2_wide", ["TopMetal2"], 5.0, 50.0),
]

# vertices of the disk by which the ties grow; a 256-gon inside the circle reads
# at most 0.008 % long, so 1.5 nm at 20 um
DISK_POINTS = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    if start != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, one is needed")
    return layout, tops[0]


def subcircuits(path):
    try:
        with open(path) as stream:
            lines = [line.lower().split() for line in stream]
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    return {words[1] for words in lines if len(words) > 1 and words[0] == ".subckt"}


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# round growth: the region, a disk on every vertex and a band along every edge
def grow(region, radius):
    step = 2.0 * math.pi / DISK_POINTS
    disk = db.Polygon([db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                       for i in range(DISK_POINTS)])
    grown = region.dup()
    for edge in region.edges().each():
        grown.insert(disk.moved(edge.p1.x, edge.p1.y))
        scale = radius / edge.length()
        normal = db.Vector(round(-edge.dy() * scale), round(edge.dx() * scale))
        grown.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
    return grown.merged()


def tie_distance(nplus, ties):
    box = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 1

    # binary search on the round growth of the ties that covers every N+ area
    while high - low > 1:
        middle = (low + high) // 2
        grown = grow(ties, middle)
        if (nplus - grown).is_empty():
            high = middle
        else:
            low = middle
    return high


# none where no neighbour over the run lies closer than within
def least_space(metal, wide, run, within):
    horizon = min(1000, within)
    while True:
        # unshielded, because the edges of the metal that bound the wide part itself
        # would otherwise hide every neighbour
        pairs = wide.separation_check(metal, horizon, False, db.Region.Euclidian, None, run + 1, None, False)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each())
        if horizon >= within:
            return None
        horizon = min(2 * horizon, within)


def measure(path, netlist=None):
    layout, top = load(path)
    if netlist is not None and top.name.lower() not in subcircuits(netlist):
        raise RuleError(f"the top cell {top.name} of {path} is no subcircuit of {netlist}")
    dbu = layout.dbu
    figures = []

    # LU.b
    activ = shapes(layout, top, "Activ")
    nwell = shapes(layout, top, "NWell")
    psd = shapes(layout, top, "pSD")
    nplus = activ - psd - shapes(layout, top, "nSD.block") - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise RuleError(f"{path} has no N+ area outside an NWell")
    if ties.is_empty():
        raise RuleError(f"{path} has N+ area outside an NWell but no substrate tie")
    figures.append(("nplus_areas", nplus.count()))
    figures.append(("lu_b_distance_um", round(tie_distance(nplus, ties) * dbu, 3)))

    # space beside wide lines
    bbox = top.bbox()
    reach = math.ceil(math.hypot(bbox.width(), bbox.height())) + 1
    for name, layers, width, run in WIDE_LINES:
        count = 0
        space = None
        half = round(width / 2.0 / dbu)
        for layer in layers:
            metal = shapes(layout, top, layer)
            wide = metal.sized(-half).sized(half).merged()
            count += wide.count()
            if not wide.is_empty():
                # later layers need only a space below the least found so far
                found = least_space(metal, wide, round(run / dbu), reach if space is None else space)
                if found is not None:
                    space = found
        figures.append((f"{name}_lines", count))

        # a class with no wide line, or whose wide lines have no neighbour over the
        # run anywhere in the cell, prints its count and no space
        if space is not None:
            figures.append((f"{name}_space_um", round(space * dbu, 3)))
    return figures


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [NETLIST.spice]", file=sys.stderr)
        return 2
    try:
        figures = measure(*arguments)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
