# ==============================================================================
# guard_ring.py    P+ tap guard ring check around the input pair
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

NWELL  = (64, 20)
TAP    = (65, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
LICON1 = (66, 44)

MAX_BARE_STRETCH_UM = 10.0


class GuardRingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def load_layout(path):
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no GDS file at {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "read error"
        raise GuardRingError(f"cannot read {path}: {message}") from error
    return layout


def find_cell(layout, name, role):
    cell = layout.cell(name)
    if cell is None:
        raise GuardRingError(f"{role} cell {name} is not in the layout")
    return cell


def pair_boxes(layout, top, pair):
    if pair.bbox().empty():
        raise GuardRingError(f"cell {pair.name} is empty")

    boxes = []
    instances = db.RecursiveInstanceIterator(layout, top)
    instances.targets = [pair.cell_index()]
    while not instances.at_end():
        if instances.inst_cell().cell_index() == pair.cell_index():
            transform = instances.trans() * instances.inst_trans()
            boxes.append(transform * pair.bbox())
        instances.next()

    if not boxes:
        raise GuardRingError(f"cell {pair.name} has no instance in {top.name}")
    return boxes


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

def hole_polygon(ring, hole):
    return db.Polygon(list(ring.each_point_hole(hole)))


def enclosing_rings(tap, box):
    rings = []
    for polygon in tap.merged().each():
        for hole in range(polygon.holes()):
            outside = db.Region(box) - db.Region(hole_polygon(polygon, hole))
            if outside.is_empty():
                rings.append((polygon, hole))
    return rings


def type_fault(ring, nwell, psdm, nsdm):
    ring = db.Region(ring)
    if not (ring & nwell).is_empty():
        return "has its tap in nwell, so it is n-type"
    if not (ring - psdm).is_empty():
        return "is not fully covered by psdm"
    if not (ring & nsdm).is_empty():
        return "is covered by nsdm, so it is n-type"
    return None


def ring_contacts(ring, licon):
    return licon.merged().inside(db.Region(ring))


def ring_width(ring):
    region = db.Region(ring)
    box = ring.bbox()
    reach = max(box.width(), box.height()) + 1
    distances = [pair.distance() for pair in region.width_check(reach).each()]
    return min(distances) if distances else 0


# ------------------------------------------------------------------------------
# Contact spacing along the ring
# ------------------------------------------------------------------------------

def nearest_on_edge(edge, point):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    span = dx * dx + dy * dy
    fraction = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span
    fraction = min(1.0, max(0.0, fraction))
    return db.DPoint(edge.p1.x + fraction * dx, edge.p1.y + fraction * dy)


def inside_ring(region, start, end):
    segment = db.Edge(db.Point(round(start.x), round(start.y)),
                      db.Point(round(end.x), round(end.y)))
    if segment.is_degenerate():
        return True
    return (db.Edges([segment]) - region).is_empty()


def contact_intervals(ring, hole, contacts):
    # Positions are taken on the inner edge of the ring, the shortest loop
    # around the pair. Each contact goes to the nearest inner-edge point that
    # it faces across tap only, so that tap beyond another hole is not counted.
    region = db.Region(ring)
    edges = []
    offset = 0.0
    for edge in ring.each_edge(hole + 1):
        edges.append((edge, offset))
        offset += edge.length()
    loop = offset

    intervals = []
    for contact in contacts.each():
        box = contact.bbox()
        center = db.DPoint(box.center().x, box.center().y)

        choices = []
        for edge, start in edges:
            foot = nearest_on_edge(edge, center)
            choices.append((foot.distance(center), edge, start, foot))
        choices.sort(key=lambda choice: choice[0])

        for _, edge, start, foot in choices:
            if not inside_ring(region, center, foot):
                continue
            along = start + foot.distance(db.DPoint(edge.p1.x, edge.p1.y))
            half = (abs(edge.dx()) * box.width()
                    + abs(edge.dy()) * box.height()) / (2 * edge.length())
            intervals.append((along - half, along + half))
            break

    return loop, intervals


def longest_stretch(loop, intervals):
    if not intervals:
        return loop, 0.0

    ordered = sorted(intervals)
    longest, where = 0.0, 0.0
    reach = ordered[0][1]
    for start, end in ordered[1:]:
        if start - reach > longest:
            longest, where = start - reach, reach
        reach = max(reach, end)

    wrap = ordered[0][0] + loop - reach
    if wrap > longest:
        longest, where = wrap, reach % loop
    return longest, where


def point_on_loop(ring, hole, position):
    for edge in ring.each_edge(hole + 1):
        if position <= edge.length():
            fraction = position / edge.length()
            return db.DPoint(edge.p1.x + fraction * edge.dx(),
                             edge.p1.y + fraction * edge.dy())
        position -= edge.length()
    return db.DPoint(ring.bbox().left, ring.bbox().bottom)


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def judge_ring(ring, hole, layers, dbu):
    fault = type_fault(ring, layers["nwell"], layers["psdm"], layers["nsdm"])
    if fault:
        return fault, None

    contacts = ring_contacts(ring, layers["licon1"])
    if contacts.is_empty():
        return "has no licon1 contacts", None

    loop, intervals = contact_intervals(ring, hole, contacts)
    if not intervals:
        return "has no contact facing its inner edge", None

    stretch, where = longest_stretch(loop, intervals)
    if stretch * dbu > MAX_BARE_STRETCH_UM + 1e-9:
        point = point_on_loop(ring, hole, where) * dbu
        return (f"runs {stretch * dbu:.2f} um without a contact from "
                f"({point.x:.3f}, {point.y:.3f}) um, limit "
                f"{MAX_BARE_STRETCH_UM:g} um"), None

    return None, (contacts.count(), ring_width(ring) * dbu)


def describe_box(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g}) um"


def check(path, top_name="ddcc", pair_name="ddcc_inpair"):
    layout = load_layout(path)
    top = find_cell(layout, top_name, "top")
    pair = find_cell(layout, pair_name, "pair")
    boxes = pair_boxes(layout, top, pair)
    dbu = layout.dbu

    tap = flat_region(layout, top, TAP)
    layers = {
        "nwell":  flat_region(layout, top, NWELL),
        "psdm":   flat_region(layout, top, PSDM),
        "nsdm":   flat_region(layout, top, NSDM),
        "licon1": flat_region(layout, top, LICON1),
    }

    results = []
    for box in boxes:
        rings = enclosing_rings(tap, box)
        if not rings:
            raise GuardRingError(f"no closed tap ring encloses {pair_name} "
                                 f"at {describe_box(box, dbu)}")

        # Report the innermost p-type ring when none passes.
        rings.sort(key=lambda ring: (
            type_fault(ring[0], layers["nwell"], layers["psdm"],
                       layers["nsdm"]) is not None,
            hole_polygon(*ring).area()))
        faults = []
        for ring, hole in rings:
            fault, result = judge_ring(ring, hole, layers, dbu)
            if result:
                results.append(result)
                break
            faults.append(fault)
        else:
            raise GuardRingError(f"ring around {pair_name} at "
                                 f"{describe_box(box, dbu)} {faults[0]}")

    contacts = min(result[0] for result in results)
    width = min(result[1] for result in results)
    target = pair_name if len(boxes) == 1 else f"{len(boxes)} instances of {pair_name}"
    return (f"guard_ring = pass: ring of {contacts} contacts, "
            f"{round(width, 3):g} um wide, encloses {target}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the p+ tap guard ring around the input pair.")
    parser.add_argument("gds", help="GDS file of the block")
    parser.add_argument("--top", default="ddcc", help="top cell name")
    parser.add_argument("--cell", default="ddcc_inpair", help="input pair cell name")
    options = parser.parse_args(argv)

    try:
        line = check(options.gds, options.top, options.cell)
    except GuardRingError as error:
        print(f"guard_ring = fail: {error}", file=sys.stderr)
        return 1

    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
