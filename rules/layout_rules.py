import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError as error:
    print(f"layout rules: cannot import klayout.db ({error}); run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)


class Unreadable(Exception):
    pass


LAYER_MAP = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LAYER_NAMES = [
    "Activ", "pSD", "nSD.block", "NWell", "PWell.block", "Cont", "IND",
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2",
]

# LU.b: every part of N+ Activ outside NWell within this distance of a contacted substrate tie
TIE_REACH_UM = 20.0

# name, layer, line wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# the least space beside a wide line is reported when found within this many times the rule's space
SEARCH_FACTOR = 2.0

# The disc at a tie's corner is a polygon of this many sides inside the circle, so the reach falls
# short by at most 0.4 nm at 20 um. The search for the farthest N+ point is bounded by its steps.
CIRCLE_SIDES = 512
SEARCH_STEPS = 40
SEARCH_RESOLUTION_UM = 0.001


def read_layer_map():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Unreadable("PDK_ROOT is not set, so the kit's layer map cannot be read")
    path = os.path.join(root, LAYER_MAP)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Unreadable(f"cannot read the kit's layer map {path}: {error}")

    # KLayout's layer properties name each purpose NAME.PURPOSE; drawing layers are NAME.drawing
    sources = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            sources[name] = (int(match.group(1)), int(match.group(2)))

    layers = {}
    for name in LAYER_NAMES:
        key = name if "." in name else name + ".drawing"
        if key not in sources:
            raise Unreadable(f"the kit's layer map {path} has no layer {key}")
        layers[name] = sources[key]
    return layers


def um(value, dbu):
    return value * dbu


def to_dbu(value, dbu):
    return int(round(value / dbu))


def reach(ties, radius):
    """Every point within radius of a tie: the ties, a band along each edge and a disc at each corner."""
    shapes = db.Region()
    shapes.insert(ties)
    if radius <= 0:
        return shapes.merged()
    disc = [(radius * math.cos(2 * math.pi * i / CIRCLE_SIDES), radius * math.sin(2 * math.pi * i / CIRCLE_SIDES))
            for i in range(CIRCLE_SIDES)]
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            if length == 0:
                continue
            nx = -edge.dy() / length * radius
            ny = edge.dx() / length * radius
            band = [(edge.p1.x + nx, edge.p1.y + ny), (edge.p2.x + nx, edge.p2.y + ny),
                    (edge.p2.x - nx, edge.p2.y - ny), (edge.p1.x - nx, edge.p1.y - ny)]
            corner = [(edge.p1.x + x, edge.p1.y + y) for x, y in disc]
            for points in (band, corner):
                shapes.insert(db.Polygon([db.Point(int(round(x)), int(round(y))) for x, y in points]))
    return shapes.merged()


def farthest_distance(nplus, ties, dbu):
    """Distance in dbu from the tie to the farthest point of N+, by bisection on the reach."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) + 1
    if not (nplus - reach(ties, high)).is_empty():
        raise Unreadable("the tie reach search did not cover the N+ area")
    low = 0.0
    for _ in range(SEARCH_STEPS):
        if high - low <= SEARCH_RESOLUTION_UM / dbu:
            break
        middle = (low + high) / 2
        if (nplus - reach(ties, int(round(middle)))).is_empty():
            high = middle
        else:
            low = middle
    return high


def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def centre(box, dbu):
    return f"({um(box.center().x, dbu):.3f}, {um(box.center().y, dbu):.3f})"


def latchup(cell, regions, dbu, report):
    outside = regions["NWell"] + regions["PWell.block"]
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - outside).merged()
    pplus = ((regions["Activ"] & regions["pSD"]) - outside).merged()
    ties = pplus.interacting(regions["Cont"])

    farthest = farthest_distance(nplus, ties, dbu)
    far = nplus - reach(ties, to_dbu(TIE_REACH_UM, dbu)) if not ties.is_empty() else nplus.dup()
    far.merge()

    report.figure(cell, "lub_nplus_um2", nplus.area() * dbu * dbu)
    report.figure(cell, "lub_ties", ties.count())
    report.figure(cell, "lub_max_um", farthest * dbu if farthest != math.inf else math.inf)
    report.figure(cell, "lub_violations", far.count())
    for piece in far.each():
        report.violation(f"{cell} LU.b: N+ area at {centre(piece.bbox(), dbu)} is more than "
                         f"{TIE_REACH_UM:g} um from a contacted substrate tie")
    return far.count()


def wide_spacing(cell, regions, dbu, report):
    total = 0
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer].merged()
        if rule.startswith("TM2"):
            wide_source = metal - regions["IND"]
        else:
            wide_source = metal

        # an opening by half the width keeps exactly the parts wider than the width
        half = to_dbu(width / 2, dbu)
        wide = wide_source.sized(-half).sized(half).merged()

        limit = to_dbu(space, dbu)
        search = to_dbu(space * SEARCH_FACTOR, dbu)
        projection = to_dbu(run, dbu) + 1
        pairs = wide.separation_check(metal, search, False, db.Metrics.Euclidian, None,
                                      projection, None, False)

        # two wide lines side by side give the same pair from either side
        unique = {}
        for pair in pairs.each():
            sides = sorted([edge_key(pair.first), edge_key(pair.second)])
            unique[tuple(sides)] = pair
        distances = [pair.distance() for pair in unique.values()]
        violations = [pair for pair in unique.values() if pair.distance() < limit]

        key = rule.lower().replace(".", "_")
        report.figure(cell, f"{key}_wide_lines", wide.count())
        if distances:
            report.figure(cell, f"{key}_least_space_um", min(distances) * dbu)
        report.figure(cell, f"{key}_violations", len(violations))
        for pair in violations:
            report.violation(f"{cell} {rule}: {pair.distance() * dbu:.3f} um at {centre(pair.bbox(), dbu)} "
                             f"beside a line wider than {width:g} um over a run above {run:g} um, "
                             f"against {space:g} um")
        total += len(violations)
    report.figure(cell, "wide_space_violations", total)
    return total


class Report:
    def figure(self, cell, name, value):
        if isinstance(value, int):
            text = str(value)
        elif value == math.inf:
            text = "inf"
        else:
            text = f"{value:.6g}"
        print(f"{cell}.{name} = {text}")

    def violation(self, text):
        print(f"violation: {text}")


def measure(path, layers, report):
    if not os.path.isfile(path):
        raise Unreadable(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    dbu = layout.dbu

    regions = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
    if all(region.is_empty() for region in regions.values()):
        raise Unreadable(f"{path} holds nothing on the layers of the kit's map")

    violations = latchup(top.name, regions, dbu, report)
    violations += wide_spacing(top.name, regions, dbu, report)
    return violations


def main(arguments):
    if not arguments:
        print("usage: layout_rules.py CELL.gds ...", file=sys.stderr)
        return 2
    report = Report()
    try:
        layers = read_layer_map()
    except Unreadable as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 2

    violations = 0
    unreadable = 0
    for path in arguments:
        try:
            violations += measure(path, layers, report)
        except Unreadable as error:
            print(f"layout rules: {error}", file=sys.stderr)
            unreadable += 1
    print(f"layout rules: {len(arguments)} GDS files, {unreadable} unreadable, {violations} violations")
    if unreadable:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
