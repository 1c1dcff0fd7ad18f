"""Small segment arrays in a guard ring"""

import klayout.db as kdb

from guidearray.layout.draw import layer, pin, rect
from guidearray.layout.segment import draw_segment
from guidearray.layout.sw_cell import MET2_TRACK, met2_line
from guidearray.layout.tap import TAP_WIDTH, draw_guard_ring
from guidearray.layout.vias import MET1_TRACK, via_stack

# Rows from the bottom; U is an active segment, R a reference segment, . a dummy and a blank an empty slot.
# The odd rows of a hex plan are offset by half the x pitch.
HEX = (
    ".....",
    ".URU.",
    ".RUR.",
    ".....",
)
GRID = (
    "....",
    ".UR.",
    ".RU.",
    "....",
)
ROLES = {"U": "active", "R": "reference", ".": "dummy"}
W, L = 0.75, 1.5
RING_GAP = 300
STRAP_INSET = 200


class Array:
    """A drawn array, with the centre of each slot's gate in nm keyed by (row, column)."""

    def __init__(self, layout, top, gates, pitch, ring):
        self.layout = layout
        self.top = top
        self.gates = gates
        self.pitch = pitch
        self.ring = ring

    def write(self, path):
        self.layout.write(str(path))
        return path

    def shapes(self, name):
        return self.top.shapes(layer(self.top, name))


def draw_array(plan, lattice, name="array", w=W, l=L):
    """Draw the plan's segments on a hex or grid lattice, with their rails strapped to a guard ring."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    # draw only the kinds that the plan places, so that no cell is left unplaced
    used = {ROLES[mark] for line in plan for mark in line if mark != " "} | {"dummy"}
    kinds = {role: draw_segment(layout, f"cs_{role}", w, l, role) for role in ROLES.values() if role in used}
    pitch_x, pitch_y = kinds["dummy"].width, kinds["dummy"].height
    shift = pitch_x // 2 if lattice == "hex" else 0
    columns = max(len(line) for line in plan)

    # place the segments and dummies
    origin = TAP_WIDTH + RING_GAP
    array = kdb.Box(origin, origin, origin + columns * pitch_x + shift, origin + len(plan) * pitch_y)
    gates = {}
    bias_rows = []
    for row, line in enumerate(plan):
        left = origin + (shift if row % 2 else 0)
        y = origin + row * pitch_y
        spans = []
        for column, mark in enumerate(line):
            if mark == " ":
                continue
            segment = kinds[ROLES[mark]]
            x = left + column * pitch_x
            top.insert(kdb.CellInstArray(segment.cell.cell_index(), kdb.Trans(x, y)))
            gates[(row, column)] = (x + pitch_x // 2, y)
            if mark != ".":
                spans.append((x, x + pitch_x))
                bias_y = y + segment.bias_rail.center().y
        if spans:
            bias_rows.append((bias_y, min(spans)[0], max(spans)[1]))

    # draw the ring and run every VSS rail out to it
    inner = array.enlarged(RING_GAP, RING_GAP)
    outer = draw_guard_ring(top, inner)
    line = TAP_WIDTH // 2
    rail = kinds["dummy"].vss_rail
    for row in range(len(plan)):
        y = origin + row * pitch_y
        rect(top, "met1", inner.left - line, y + rail.bottom, inner.right + line, y + rail.top)

    # join the bias rails on met2 and label them IREF
    if bias_rows:
        strap_x = max(start for _, start, _ in bias_rows) + STRAP_INSET
        for rail_y, start, stop in bias_rows:
            assert start < strap_x < stop, "the IREF strap misses a bias rail"
            via_stack(top, strap_x, rail_y, "met1", "met2")
        iref = met2_line(top, strap_x, bias_rows[0][0], strap_x, bias_rows[-1][0])
        pin(top, "met2", "IREF", kdb.Box(iref.left, iref.bottom, iref.right, iref.bottom + MET2_TRACK))

    # label VSS on the bottom of the ring
    middle = (outer.left + outer.right) // 2
    bottom = outer.bottom + line
    reach = MET1_TRACK // 2
    pin(top, "met1", "VSS", kdb.Box(middle - reach, bottom - reach, middle + reach, bottom + reach))

    # find each gate centre from the drawn gate of its cell
    gate = (kdb.Region(kinds["dummy"].cell.shapes(layer(top, "poly")))
            & kdb.Region(kinds["dummy"].cell.shapes(layer(top, "diff")))).bbox().center()
    gates = {slot: (x - pitch_x // 2 + gate.x, y + gate.y) for slot, (x, y) in gates.items()}
    return Array(layout, top, gates, (pitch_x, pitch_y), outer)
