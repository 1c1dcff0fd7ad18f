"""Shape helpers"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .rules import GRID, LAYERS, RULES as R, on_grid

# rule names of the cut layers whose own names differ
CUT_RULE = {"licon1": "licon"}

# A shape that joins another overlaps it by two grid steps, so that the join never rests on a shared edge.
OVERLAP = 2 * GRID


@dataclass
class Block:
    """A drawn block of the core, with its lower left corner at the origin.

    pins maps each port to (metal, box) in the block's own coordinates.
    """
    cell: kdb.Cell
    width: int
    height: int
    pins: dict = field(default_factory=dict)


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def pin(cell, metal, text, box):
    """Draw a labelled pin shape over existing metal."""
    cell.shapes(layer(cell, metal)).insert(box)
    cell.shapes(layer(cell, metal + ".pin")).insert(box)
    centre = box.center()
    cell.shapes(layer(cell, metal + ".label")).insert(kdb.Text(text, centre.x, centre.y))


def centre_x(box):
    return on_grid(box.center().x)


def cut(cell, name, x, y):
    """Draw one cut of its least size centred at (x, y)."""
    half = R[CUT_RULE.get(name, name) + ".size"] // 2
    return rect(cell, name, x - half, y - half, x + half, y + half)


def cut_row(cell, name, x0, x1, centre, size=None, space=None):
    """Centre as many cuts as fit between x0 and x1 on the line centre, returning their count."""
    size = R[CUT_RULE.get(name, name) + ".size"] if size is None else size
    space = R[CUT_RULE.get(name, name) + ".space"] if space is None else space
    lefts = cut_positions(x0, x1, size, space)
    for left in lefts:
        rect(cell, name, left, centre - size // 2, left + size, centre + size // 2)
    return len(lefts)


def cut_column(cell, name, x, y0, y1):
    """Centre as many cuts as fit between y0 and y1 on the vertical line x, returning their count."""
    size, space = R[CUT_RULE.get(name, name) + ".size"], R[CUT_RULE.get(name, name) + ".space"]
    lows = cut_positions(y0, y1, size, space)
    for low in lows:
        rect(cell, name, x - size // 2, low, x + size // 2, low + size)
    return len(lows)


def cut_positions(start, stop, size, space):
    """Centre as many cuts as fit between start and stop, returning their lower edges."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    slack = stop - start - span
    first = start + on_grid(slack // 2)
    return [first + index * (size + space) for index in range(count)]


def cut_array(cell, name, x0, y0, x1, y1, size, space):
    """Fill a box with a centred array of square cuts, returning their boxes."""
    boxes = []
    for x in cut_positions(x0, x1, size, space):
        for y in cut_positions(y0, y1, size, space):
            boxes.append(rect(cell, name, x, y, x + size, y + size))
    return boxes
