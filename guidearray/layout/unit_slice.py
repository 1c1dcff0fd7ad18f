"""Unit slice layout"""

import klayout.db as kdb

from .draw import OVERLAP, pin, rect
from .segment import draw_segment
from .sw_cell import MET2_TRACK, draw_sw_cell, met2_line
from .tap import TAP_WIDTH, draw_guard_ring
from .vias import MET1_TRACK, via_stack

PORTS = ("VDD", "VSS", "IREF", "VCAS", "D", "OUTP", "OUTN")

# Rows from the bottom; U is a unit segment, R a reference segment, . a dummy
PLAN = (
    ".....",
    ".RUR.",
    ".URU.",
    ".....",
)

# The guard ring keeps 0.3 um from the array, which leaves 0.175 um between its psdm and the nsdm
# of the dummies.
RING_GAP = 300

# The switch cell sits 1 um below the ring, and the met2 bar that gathers the unit tracks runs
# along the middle of that channel.
CHANNEL = 1000

# The IREF strap runs 0.2 um into the second column, where the bias rails begin, so that its via
# pads stay inside that column.
STRAP_INSET = 200

# The VSS strap rises to the ring 0.7 um left of the switch cell, clear of the cell's own met1.
VSS_STRAP_OFFSET = 700


def roles(plan=PLAN):
    """Yield (row, column, role) for every slot of the plan."""
    names = {"U": "active", "R": "reference", ".": "dummy"}
    for row, line in enumerate(plan):
        for column, mark in enumerate(line):
            yield row, column, names[mark]


def place(cell, child, x, y):
    cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))


def draw_unit_slice(layout, w, l, name="unit_slice"):
    """Draw the unit slice with segments of W and L in um, returning the top cell."""
    top = layout.create_cell(name)
    kinds = {role: draw_segment(layout, f"cs_{role}", w, l, role)
             for role in ("active", "reference", "dummy")}
    pitch_x, pitch_y = kinds["dummy"].width, kinds["dummy"].height
    columns = len(PLAN[0])
    switch = draw_sw_cell(layout)

    # leave the switch cell at the bottom, and the ring and array above the channel
    ring_bottom = switch.height + CHANNEL
    array_x = TAP_WIDTH + RING_GAP
    array_y = ring_bottom + TAP_WIDTH + RING_GAP
    array = kdb.Box(array_x, array_y, array_x + columns * pitch_x, array_y + len(PLAN) * pitch_y)

    # place the segments and dummies
    drains = []
    for row, column, role in roles():
        x = array_x + column * pitch_x
        y = array_y + row * pitch_y
        place(top, kinds[role].cell, x, y)
        if role == "active":
            drains.append((x + kinds[role].drain_x, y + kinds[role].drain_y))

    # draw the guard ring and run every VSS rail out to it
    inner = array.enlarged(RING_GAP, RING_GAP)
    outer = draw_guard_ring(top, inner)
    ring_line = inner.left - TAP_WIDTH // 2
    for row in range(len(PLAN)):
        y = array_y + row * pitch_y
        rail = kinds["dummy"].vss_rail
        rect(top, "met1", ring_line, y + rail.bottom, inner.right + TAP_WIDTH // 2, y + rail.top)

    # run the unit tracks down to the channel bar
    bar_y = switch.height + CHANNEL // 2
    for x, y in drains:
        met2_line(top, x, y, x, bar_y)
    xs = sorted(x for x, _ in drains)
    met2_line(top, xs[0], bar_y, xs[-1], bar_y)

    # place the switch cell under the first unit track
    unit = switch.pins["UNIT"]
    switch_x = xs[0] - unit.center().x
    place(top, switch.cell, switch_x, 0)
    met2_line(top, xs[0], unit.top - MET2_TRACK // 2, xs[0], bar_y)

    # join the bias rails of the active rows on met2 and lead them out as IREF
    strap_x = array_x + pitch_x + STRAP_INSET
    rows = [row for row, line in enumerate(PLAN) if line.strip(".")]
    for row in rows:
        rail = kinds["active"].bias_rail
        via_stack(top, strap_x, array_y + row * pitch_y + rail.center().y, "met1", "met2")
    top_rail = array_y + rows[-1] * pitch_y + kinds["active"].bias_rail.center().y
    iref = met2_line(top, strap_x, top_rail, strap_x, bar_y)

    # join the VSS of the switch cell to the ring on met1
    vss = switch.pins["VSS"].moved(switch_x, 0)
    left = switch_x - VSS_STRAP_OFFSET
    strap = kdb.Box(left, vss.bottom, left + MET1_TRACK, outer.bottom + TAP_WIDTH)
    rect(top, "met1", strap.left, strap.bottom, strap.right, strap.top)
    rect(top, "met1", strap.left, vss.bottom, vss.left + OVERLAP, vss.top)

    # label the ports
    pin(top, "met2", "IREF", kdb.Box(iref.left, iref.bottom, iref.right, iref.bottom + MET2_TRACK))
    pin(top, "met1", "VSS", vss.moved(0, 0))
    pin(top, "met1", "VDD", switch.pins["VDD"].moved(switch_x, 0))
    for port in ("VCAS", "D", "OUTP", "OUTN"):
        box = switch.pins[port].moved(switch_x, 0)
        pin(top, "met2", port, kdb.Box(box.left, box.bottom, box.right, box.bottom + MET2_TRACK))
    return top
