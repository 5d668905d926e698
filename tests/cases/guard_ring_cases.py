# ==============================================================================
# guard_ring_cases.py    Small guard ring layouts for the ring check
# ==============================================================================

import math
from pathlib import Path

import klayout.db as db

NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)
LICON1 = (66, 44)

TOP_NAME  = "ddcc"
PAIR_NAME = "ddcc_inpair"

RING_WIDTH      = 0.41
RING_MARGIN     = 1.0
CONTACT_SIZE    = 0.17
CONTACT_PITCH   = 0.5
IMPLANT_ENCLOSE = 0.125
BARE_START      = 1.0

PAIR_BOX = db.DBox(0, 0, 14, 4)


# ------------------------------------------------------------------------------
# Building blocks
# ------------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def pair_cell(layout):
    pair = layout.create_cell(PAIR_NAME)
    draw(layout, pair, NWELL, PAIR_BOX)
    draw(layout, pair, DIFF, db.DBox(1, 1, 6, 3))
    draw(layout, pair, DIFF, db.DBox(8, 1, 13, 3))
    return pair


def place(layout, parent, child, x=0.0, y=0.0, rotation=0):
    transform = db.DCplxTrans(1.0, rotation, False, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), transform))


def around(box, margin):
    return db.DBox(box.left - margin, box.bottom - margin,
                   box.right + margin, box.top + margin)


def side_centers(start, end, pitch):
    count = max(1, math.ceil(abs(end - start) / pitch))
    return [start + (end - start) * index / count for index in range(count + 1)]


def draw_ring(layout, cell, hole, gap=None, bare=None, contacts=True,
              implant=PSDM):
    width = RING_WIDTH
    left, bottom, right, top = hole.left, hole.bottom, hole.right, hole.top
    middle_x = (left + right) / 2
    middle_y = (bottom + top) / 2

    # Tap drawn as overlapping and abutting rectangles, as Magic writes it
    pieces = [
        db.DBox(left - width, bottom - width, left, top + width),
        db.DBox(left - width, bottom - width, middle_x, bottom),
        db.DBox(middle_x, bottom - width, right + width, bottom),
        db.DBox(left - width, top, right + width, top + width),
    ]
    if gap is None:
        pieces.append(db.DBox(right, bottom - width, right + width, top + width))
    else:
        pieces.append(db.DBox(right, bottom - width, right + width, middle_y - gap / 2))
        pieces.append(db.DBox(right, middle_y + gap / 2, right + width, top + width))
    for piece in pieces:
        draw(layout, cell, TAP, piece)

    outer = around(hole, width)
    draw(layout, cell, implant, around(outer, IMPLANT_ENCLOSE))

    if not contacts:
        return

    # Contact centres on the ring centre line
    inner = width / 2
    lower, upper = bottom - inner, top + inner
    west, east = left - inner, right + inner
    bottom_x = side_centers(west, east, CONTACT_PITCH)
    if bare is not None:
        keep = CONTACT_SIZE * 2
        bottom_x = [x for x in bottom_x
                    if x <= BARE_START - keep or x >= BARE_START + bare + keep]
        bottom_x += [BARE_START - CONTACT_SIZE / 2,
                     BARE_START + bare + CONTACT_SIZE / 2]
    centers = [(x, lower) for x in bottom_x]
    centers += [(x, upper) for x in side_centers(west, east, CONTACT_PITCH)]
    centers += [(west, y) for y in side_centers(lower, upper, CONTACT_PITCH)[1:-1]]
    centers += [(east, y) for y in side_centers(lower, upper, CONTACT_PITCH)[1:-1]]

    half = CONTACT_SIZE / 2
    for x, y in centers:
        if gap is not None and x == east and abs(y - middle_y) < gap / 2 + half:
            continue
        draw(layout, cell, LICON1, db.DBox(x - half, y - half, x + half, y + half))


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def standard(**ring):
    layout = new_layout()
    top = layout.create_cell(TOP_NAME)
    pair = pair_cell(layout)
    place(layout, top, pair)
    draw_ring(layout, top, around(PAIR_BOX, RING_MARGIN), **ring)
    return layout, top


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def closed_ring(folder):
    layout, _ = standard()
    return write(layout, folder, "closed_ring")


def gap_ring(folder):
    layout, _ = standard(gap=0.18)
    return write(layout, folder, "gap_ring")


def short_ring(folder):
    layout = new_layout()
    top = layout.create_cell(TOP_NAME)
    place(layout, top, pair_cell(layout))

    # Outer edge of the east side stops 0.1 um inside the pair box
    hole = around(PAIR_BOX, RING_MARGIN)
    hole.right = PAIR_BOX.right - 0.1 - RING_WIDTH
    draw_ring(layout, top, hole)
    return write(layout, folder, "short_ring")


def long_bare_ring(folder):
    layout, _ = standard(bare=12.0)
    return write(layout, folder, "long_bare_ring")


def short_bare_ring(folder):
    layout, _ = standard(bare=9.9)
    return write(layout, folder, "short_bare_ring")


def bare_ring(folder):
    layout, _ = standard(contacts=False)
    return write(layout, folder, "bare_ring")


def nested_pair(folder):
    layout = new_layout()
    top = layout.create_cell(TOP_NAME)
    core = layout.create_cell("ddcc_core")
    ring = layout.create_cell("ddcc_ring")
    pair = pair_cell(layout)

    # Pair two levels down and turned, ring in a cell of its own
    place(layout, core, pair, x=4, rotation=90)
    place(layout, top, core, x=100, y=50)
    place(layout, top, ring)
    draw_ring(layout, ring, around(db.DBox(100, 50, 104, 64), RING_MARGIN))
    return write(layout, folder, "nested_pair")


def missing_pair(folder):
    layout = new_layout()
    top = layout.create_cell(TOP_NAME)
    draw_ring(layout, top, around(PAIR_BOX, RING_MARGIN))
    return write(layout, folder, "missing_pair")


def unplaced_pair(folder):
    layout = new_layout()
    top = layout.create_cell(TOP_NAME)
    pair_cell(layout)
    draw_ring(layout, top, around(PAIR_BOX, RING_MARGIN))
    return write(layout, folder, "unplaced_pair")


def missing_file(folder):
    return Path(folder) / "absent.gds"


def garbage_file(folder):
    path = Path(folder) / "garbage.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    return path


def nwell_ring(folder):
    layout, top = standard()
    outer = around(around(PAIR_BOX, RING_MARGIN), RING_WIDTH)
    draw(layout, top, NWELL, around(outer, 0.5))
    return write(layout, folder, "nwell_ring")


def nsdm_ring(folder):
    layout, _ = standard(implant=NSDM)
    return write(layout, folder, "nsdm_ring")


def two_pairs(folder, outside_first=False):
    layout = new_layout()
    top = layout.create_cell(TOP_NAME)
    pair = pair_cell(layout)
    offsets = [0.0, 30.0]
    if outside_first:
        offsets.reverse()
    for x in offsets:
        place(layout, top, pair, x=x)
    draw_ring(layout, top, around(PAIR_BOX, RING_MARGIN))
    name = "two_pairs_outside_first" if outside_first else "two_pairs"
    return write(layout, folder, name)
