#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py  latch-up and wide-line space checks on a GDS
# ---------------------------------------------------------------------------
#
# Usage: rules.py [--layer-map FILE] GDS TOP_CELL
#
# Measures two rules of the SG13G2 layout rules on the flattened top cell,
# independent of the kit's DRC deck: LU.b (Section 7.2) and the space beside
# wide lines, M1.e and M1.f (Section 5.16), M2.e to M5.f (Section 5.17) and
# TM2.bR (Section 5.25). Layer numbers come from the kit's layer properties
# file. Prints one line per rule, then the first violations of each rule.
# Exit status 0 when every rule holds, 1 on a violation, 2 when the input
# can't be checked.

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    print("rules.py: this interpreter has no klayout module (pip install klayout)", file=sys.stderr)
    sys.exit(2)

KIT = "ihp-sg13g2"

# ---------------------------------------------------------------- rules

# The kit's names of the drawn layers that the checks read
LAYER_NAMES = {
    "active":         "Activ.drawing",
    "psd":            "pSD.drawing",
    "nsd_block":      "nSD.block",
    "nwell":          "NWell.drawing",
    "pwell_block":    "PWell.block",
    "contact":        "Cont.drawing",
    "metal1":         "Metal1.drawing",
    "metal2":         "Metal2.drawing",
    "metal3":         "Metal3.drawing",
    "metal4":         "Metal4.drawing",
    "metal5":         "Metal5.drawing",
    "topmetal2":      "TopMetal2.drawing",
    "inductor":       "IND.drawing",
}

LATCHUP_RULE = "LU.b"
LATCHUP_UM   = 20.0

# rule, layer, line wider than, run above, space at least (um)
SPACE_RULES = [
    ("M1.e",   "metal1",     0.30,  1.0,  0.22),
    ("M1.f",   "metal1",    10.0,  10.0,  0.60),
    ("M2.e",   "metal2",     0.39,  1.0,  0.24),
    ("M2.f",   "metal2",    10.0,  10.0,  0.60),
    ("M3.e",   "metal3",     0.39,  1.0,  0.24),
    ("M3.f",   "metal3",    10.0,  10.0,  0.60),
    ("M4.e",   "metal4",     0.39,  1.0,  0.24),
    ("M4.f",   "metal4",    10.0,  10.0,  0.60),
    ("M5.e",   "metal5",     0.39,  1.0,  0.24),
    ("M5.f",   "metal5",    10.0,  10.0,  0.60),
    ("TM2.bR", "topmetal2",  5.0,  50.0,  5.00),
]

# The smallest space is reported up to this multiple of the rule
SEARCH_FACTOR   = 2.0
CIRCLE_VERTICES = 256
LISTED          = 5


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def kit_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise CheckError(f"PDK is {kit}, and rules.py knows the rules of {KIT} only")
    return os.path.join(root, kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """name to (layer, datatype) from a KLayout layer properties file"""
    if not os.path.isfile(path):
        raise CheckError(f"layer map {path} is missing")
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as error:
        raise CheckError(f"layer map {path} can't be read ({error})")
    numbers = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name", "").strip()
        source = entry.findtext("source", "").strip().split("@")[0]
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            numbers[name] = (int(layer), int(datatype))
    missing = [name for name in LAYER_NAMES.values() if name not in numbers]
    if missing:
        raise CheckError(f"layer map {path} has no {', '.join(missing)}")
    return {key: numbers[name] for key, name in LAYER_NAMES.items()}


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS {path} can't be read ({error})")
    top = layout.cell(top_name)
    if top is None:
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "no cell"
        raise CheckError(f"GDS {path} has no cell {top_name} (top cells: {tops})")
    return layout, top


def flat_regions(layout, top, numbers):
    regions = {}
    for key, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
    return regions


# ---------------------------------------------------------------- latch-up
# N+ active is active without pSD or nSD:block and P+ active is active
# under pSD, both outside the N-well and PWell:block as in the kit's deck.
# A tie is P+ active holding a contact that Metal1 covers. The kit's deck
# flags only N+ areas lying wholly beyond the reach; here every part of an
# area is measured.

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
              for k in range(CIRCLE_VERTICES)]
    return db.Polygon(points)


def beyond(areas, ties, reach):
    """parts of areas farther than reach (dbu) from every tie"""
    if reach <= 0:
        return areas - ties
    window = db.Region(areas.bbox().enlarged(reach, reach))
    return areas - ties.interacting(window).minkowski_sum(circle(reach))


def farthest(areas, ties):
    """largest distance (dbu) of a point of areas from the nearest tie"""
    rest = beyond(areas, ties, 0)
    if rest.is_empty():
        return 0
    extent = (areas + ties).bbox()
    low, high = 0, int(math.hypot(extent.width(), extent.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        part = beyond(rest, ties, middle)
        if part.is_empty():
            high = middle
        else:
            low, rest = middle, part
    return high


def check_latchup(regions, dbu):
    no_pwell = regions["nwell"] + regions["pwell_block"]
    n_active = (regions["active"] - regions["psd"] - regions["nsd_block"] - no_pwell).merged()
    p_active = (regions["active"] & regions["psd"]) - no_pwell
    joined = regions["contact"] & regions["metal1"]
    ties = p_active.merged().overlapping(joined)
    limit = round(LATCHUP_UM / dbu)

    result = {"rule": LATCHUP_RULE, "limit": f"{LATCHUP_UM:.3f} um at most from a tie",
              "listed": []}
    if n_active.is_empty():
        result.update(count=0, worst="no N+ area")
        return result
    if ties.is_empty():
        result.update(count=n_active.count(), worst="no tie")
        for area in sorted_polygons(n_active)[:LISTED]:
            result["listed"].append(f"N+ area {box_text(area.bbox(), dbu)} has no tie at all")
        return result

    far = n_active.overlapping(beyond(n_active, ties, limit))
    result.update(count=far.count(), worst=f"{farthest(n_active, ties) * dbu:.3f} um")
    for area in sorted_polygons(far)[:LISTED]:
        area_region = db.Region(area)
        part = beyond(area_region, ties, limit)
        distance = farthest(area_region, ties) * dbu
        result["listed"].append(f"N+ area {box_text(area.bbox(), dbu)} reaches {distance:.3f} um "
                                f"from the nearest tie, beyond {LATCHUP_UM:.0f} um in "
                                f"{box_text(part.bbox(), dbu)}")
    return result


# ---------------------------------------------------------------- wide lines
# The kit's deck checks each layer against its wide part with shielding,
# which hides two wide lines from each other. Here every gap of the layer
# is measured, and a gap counts when one of its sides lies on the edge of
# a wide part over more than the run.

def gap(wide_edge, other_edge):
    """parallel run (dbu) of two edges and the box between them"""
    dx = other_edge.p2.x - other_edge.p1.x
    dy = other_edge.p2.y - other_edge.p1.y
    length = math.hypot(dx, dy)
    wide_dx = wide_edge.p2.x - wide_edge.p1.x
    wide_dy = wide_edge.p2.y - wide_edge.p1.y
    if length == 0 or abs(dx * wide_dy - dy * wide_dx) > 1e-9 * length * length:
        return 0.0, None

    def coordinate(point):
        return ((point.x - other_edge.p1.x) * dx + (point.y - other_edge.p1.y) * dy) / length

    spans = [(coordinate(edge.p1), coordinate(edge.p2)) for edge in (wide_edge, other_edge)]
    start = max(min(span) for span in spans)
    end = min(max(span) for span in spans)
    if end <= start:
        return 0.0, None
    box = db.Box()
    for edge, (first, second) in zip((wide_edge, other_edge), spans):
        for position in (start, end):
            fraction = (position - first) / (second - first)
            box += db.Point(round(edge.p1.x + (edge.p2.x - edge.p1.x) * fraction),
                            round(edge.p1.y + (edge.p2.y - edge.p1.y) * fraction))
    return end - start, box


def line_key(edge):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    step = math.gcd(dx, dy) or 1
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def index_by_line(edges):
    lines = {}
    for edge in edges.each():
        lines.setdefault(line_key(edge), []).append(edge)
    return lines


def on_wide_sides(edge, wide_lines, wide_sides):
    """parts of edge that lie on the side of a wide part"""
    if edge.dx() != 0 and edge.dy() != 0:
        return list((db.Edges(edge) & wide_sides).each())
    key = line_key(edge)
    dx, dy = key[0], key[1]
    start = edge.p1.x * dx + edge.p1.y * dy
    end = edge.p2.x * dx + edge.p2.y * dy
    pieces = []
    for side in wide_lines.get(key, []):
        bounds = sorted((side.p1.x * dx + side.p1.y * dy, side.p2.x * dx + side.p2.y * dy))
        low = max(min(start, end), bounds[0])
        high = min(max(start, end), bounds[1])
        if high > low:
            points = [edge.p1 + (edge.p2 - edge.p1) * ((position - start) / (end - start))
                      for position in (low, high)]
            pieces.append(db.Edge(*points))
    return pieces


def wide_gaps(pair, wide_lines, wide_sides):
    """runs and boxes of the parts of a gap that have a wide part on one side"""
    found = []
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for piece in on_wide_sides(own, wide_lines, wide_sides):
            run, box = gap(piece, other)
            if box is not None:
                found.append((run, box))
    return found


def check_space(regions, dbu, rule, layer, width_um, run_um, space_um):
    metal = regions[layer]
    if rule == "TM2.bR":
        drawn_wide = metal - regions["inductor"]
    else:
        drawn_wide = metal
    half = round(width_um / dbu) // 2
    wide = drawn_wide.sized(-half).sized(half) & drawn_wide
    wide_sides = wide.edges() & metal.edges()
    wide_lines = index_by_line(wide_sides)
    space = round(space_um / dbu)
    run = run_um / dbu

    result = {"rule": rule, "limit": f"{space_um:.3f} um at least", "listed": []}
    gaps = []
    if not wide.is_empty():
        search = round(space_um * SEARCH_FACTOR / dbu)
        pairs = metal.space_check(search, False, db.Region.Euclidian, None, round(run) + 1, None)
        for pair in pairs.interacting(wide).each():
            for along, box in wide_gaps(pair, wide_lines, wide_sides):
                if along > run:
                    gaps.append((pair.distance(), along, box))
    if not gaps:
        result.update(count=0, worst=f"none within {space_um * SEARCH_FACTOR:.3f} um")
        return result

    result["worst"] = f"{min(gap[0] for gap in gaps) * dbu:.3f} um"
    markers = db.Region()
    for distance, _, box in gaps:
        if distance < space:
            markers.insert(box)
    markers.merge()
    result["count"] = markers.count()
    for marker in sorted_polygons(markers)[:LISTED]:
        inside = [gap for gap in gaps if gap[0] < space and marker.bbox().contains(gap[2].center())]
        distance, along, _ = min(inside, key=lambda gap: (gap[0], -gap[1]))
        result["listed"].append(f"space {distance * dbu:.3f} um over a run of {along * dbu:.3f} um "
                                f"in {box_text(marker.bbox(), dbu)}")
    return result


# ---------------------------------------------------------------- report

def sorted_polygons(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def report(results, gds, top_name):
    print(f"rules.py  {top_name} in {gds}, kit {KIT}")
    print()
    print(f"{'rule':<8} {'violations':>10}  {'worst':<24} limit")
    for result in results:
        print(f"{result['rule']:<8} {result['count']:>10}  {result['worst']:<24} {result['limit']}")
    broken = [result for result in results if result["count"]]
    if broken:
        print()
        for result in broken:
            for line in result["listed"]:
                print(f"  {result['rule']:<8} {line}")
            if result["count"] > len(result["listed"]):
                print(f"  {result['rule']:<8} and {result['count'] - len(result['listed'])} more")
    total = sum(result["count"] for result in results)
    print()
    if total:
        print(f"result   FAIL, {plural(total, 'violation')} of {plural(len(broken), 'rule')}")
    else:
        print("result   pass")
    return 1 if total else 0


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="Latch-up and wide-line space checks on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layer-map", help="KLayout layer properties file, the kit's by default")
    arguments = parser.parse_args()

    try:
        numbers = read_layer_map(arguments.layer_map or kit_layer_map())
        layout, top = read_layout(arguments.gds, arguments.top)
    except CheckError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    regions = flat_regions(layout, top, numbers)
    # A GDS written with another layer table would otherwise pass unchecked
    if all(region.is_empty() for region in regions.values()):
        print(f"rules.py: cell {arguments.top} of {arguments.gds} has no shape on any layer "
              f"that the rules read", file=sys.stderr)
        return 2
    results = [check_latchup(regions, dbu)]
    for rule in SPACE_RULES:
        results.append(check_space(regions, dbu, *rule))
    return report(results, arguments.gds, arguments.top)


if __name__ == "__main__":
    sys.exit(main())
