"""Segment cells"""

from dataclasses import dataclass

import klayout.db as kdb

from ..arrays import ROLES
from .draw import OVERLAP, rect
from .mosfet import check_size, diffusion_end, draw_mosfet, gate_contact_offset
from .rules import GRID, LayoutError, RULES as R, on_grid, up_to_grid
from .vias import via_stack

# The VSS rail runs along the bottom of the cell. It is 0.33 um tall and holds its mcon 0.08 um
# from either edge, where m1.5 asks for 0.06 um.
RAIL_VSS = 330

# via.5a: the bias rail over the gate contact is tall enough for a via to met2
RAIL_BIAS = R["via.size"] + 2 * R["met1.enclose_via_end"]

# The diffusion starts 0.45 um up the cell, which keeps the drain pad of a 0.42 um wide segment
# 0.17 um above the VSS rail.
DIFF_BOTTOM = 450

# The bias rail stops 0.145 um short of the VSS rail of the cell above, where m1.2 asks for 0.14 um.
RAIL_SPACE = 145

# Neighbouring diffusions are 0.43 um apart, where difftap.3 asks for 0.27 um.
SEGMENT_SPACE = 430


@dataclass
class SegmentCell:
    """A drawn segment cell and where its nets can be reached, in its own nm."""
    cell: kdb.Cell
    width: int
    height: int
    drain_x: int
    drain_y: int
    bias_rail: kdb.Box = None
    vss_rail: kdb.Box = None


def pitch(w_nm, l_nm):
    """Cell size (x, y) of a segment of the given W and L in nm."""
    length = 2 * diffusion_end() + l_nm

    # round the width up so that the device sits centred on the grid
    width = up_to_grid(length + SEGMENT_SPACE, 2 * GRID)
    height = DIFF_BOTTOM + w_nm + gate_contact_offset("nfet_01v8") + RAIL_BIAS // 2 + RAIL_SPACE
    return width, height


def draw_segment(layout, name, w, l, role="active", drain_metal="met2"):
    """Draw one segment cell of nfet_01v8 with the given W and L in um.

    An active segment brings its drain up to drain_metal (met1 or met2) at the
    centre of its drain column. A reference segment ties its drain to the bias
    rail. A dummy ties gate, drain and source to VSS and has no bias rail.
    """
    if role not in ROLES:
        raise LayoutError(f"segment role must be one of {', '.join(ROLES)}, got {role!r}")
    if drain_metal not in ("met1", "met2"):
        raise LayoutError(f"an active drain is brought up to met1 or met2, got {drain_metal!r}")
    w_nm, l_nm = check_size("nfet_01v8", w, l, 1)
    width, height = pitch(w_nm, l_nm)
    shift = on_grid((width - (2 * diffusion_end() + l_nm)) // 2)
    cell = layout.create_cell(name)
    device = draw_mosfet(cell, "nfet_01v8", w, l, fingers=1, x=shift, y=DIFF_BOTTOM, contact="top")
    source, drain, gate = device.source[0], device.drain[0], device.gate

    # cover the whole cell with the implant, so that neighbours abut (nsd.2)
    rect(cell, "nsdm", 0, 0, width, height)

    # tie the source down to the VSS rail
    vss = rect(cell, "met1", 0, 0, width, RAIL_VSS)
    mcon_low = (RAIL_VSS - R["mcon.size"]) // 2
    rect(cell, "li1", source.left, mcon_low, source.right, source.top)
    rect(cell, "mcon", source.left, mcon_low, source.right, mcon_low + R["mcon.size"])

    drain_x = drain.center().x
    drain_y = on_grid(device.diff.center().y)
    result = SegmentCell(cell, width, height, drain_x, drain_y, vss_rail=vss)

    # tie the drain and gate of a dummy to VSS
    if role == "dummy":
        rect(cell, "li1", drain.left, mcon_low, drain.right, drain.top)
        rect(cell, "mcon", drain.left, mcon_low, drain.right, mcon_low + R["mcon.size"])
        rect(cell, "li1", source.left, gate.bottom, gate.right, gate.top)
        rect(cell, "li1", source.left, source.top - OVERLAP, source.right, gate.top)
        return result

    # tie the gate up to the bias rail
    centre = gate.center()
    half = R["mcon.size"] // 2
    rect(cell, "mcon", centre.x - half, centre.y - half, centre.x + half, centre.y + half)
    bottom = centre.y - RAIL_BIAS // 2
    result.bias_rail = rect(cell, "met1", 0, bottom, width, bottom + RAIL_BIAS)

    # lead an active drain up to met2, or tie a reference drain to the bias rail
    if role == "active":
        via_stack(cell, drain_x, drain_y, "li1", drain_metal)
    else:
        pads = via_stack(cell, drain_x, drain_y, "li1", "met1")
        pad = pads["met1"]
        rect(cell, "met1", pad.left, pad.bottom, pad.right, result.bias_rail.top)
    return result
