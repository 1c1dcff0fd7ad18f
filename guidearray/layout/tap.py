"""Taps and guard ring"""

import klayout.db as kdb

from .draw import cut_positions, layer, rect
from .rules import LayoutError, RULES as R
from .vias import MET1_TRACK

# licon.7 asks for 0.12 um of tap beyond a contact, so a tap strip is 0.41 um across
TAP_WIDTH = R["licon.size"] + 2 * R["licon.tap_enclose_end"]
IMPLANT = {"p": "psdm", "n": "nsdm"}


def ring(outer, inner):
    return kdb.Region(outer) - kdb.Region(inner)


def contacts_along(cell, start, stop, fixed, horizontal, cut, size, space):
    """Place a row of cuts between start and stop, centred on the line fixed.

    Returns the span from the first cut's lower edge to the last cut's upper edge.
    """
    lows = cut_positions(start, stop, size, space)
    if not lows:
        raise LayoutError(f"no {cut} fits between {start} and {stop} nm")
    for low in lows:
        if horizontal:
            rect(cell, cut, low, fixed - size // 2, low + size, fixed + size // 2)
        else:
            rect(cell, cut, fixed - size // 2, low, fixed + size // 2, low + size)
    return lows[0], lows[-1] + size


def draw_tap_strip(cell, x0, y0, x1, y1, kind="p"):
    """Draw a tap strip of one row of contacts with li1 and met1 over it, returning the met1 box.

    The strip runs along its longer side and is TAP_WIDTH across. An n tap is
    drawn inside its own n-well.
    """
    if kind not in IMPLANT:
        raise LayoutError(f"tap kind must be 'p' or 'n', got {kind!r}")
    horizontal = (x1 - x0) >= (y1 - y0)
    across = (y1 - y0) if horizontal else (x1 - x0)
    if across != TAP_WIDTH:
        raise LayoutError(f"a tap strip is {TAP_WIDTH} nm across, got {across} nm")

    # draw the tap in its implant
    rect(cell, "tap", x0, y0, x1, y1)
    grow = R["implant.enclose_diff"]
    rect(cell, IMPLANT[kind], x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if kind == "n":
        # widen the well around a lone n strip to the least well width (nwell.1)
        grow = max(R["nwell.enclose_ntap"], (R["nwell.width"] - TAP_WIDTH + 1) // 2)
        rect(cell, "nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    # place a row of contacts with li1 and met1 over them
    end = R["licon.tap_enclose_end"]
    half = R["licon.size"] // 2
    reach = MET1_TRACK // 2
    li_end = R["li1.enclose_end"]
    if horizontal:
        line = (y0 + y1) // 2
        low, high = contacts_along(cell, x0 + end, x1 - end, line, True, "licon1",
                                   R["licon.size"], R["licon.space"])
        rect(cell, "li1", low - li_end, line - half, high + li_end, line + half)
        low, high = contacts_along(cell, low, high, line, True, "mcon", R["mcon.size"], R["mcon.space"])
        return rect(cell, "met1", low - reach + half, line - reach, high + reach - half, line + reach)
    line = (x0 + x1) // 2
    low, high = contacts_along(cell, y0 + end, y1 - end, line, False, "licon1",
                               R["licon.size"], R["licon.space"])
    rect(cell, "li1", line - half, low - li_end, line + half, high + li_end)
    low, high = contacts_along(cell, low, high, line, False, "mcon", R["mcon.size"], R["mcon.space"])
    return rect(cell, "met1", line - reach, low - reach + half, line + reach, high + reach - half)


def draw_guard_ring(cell, inner):
    """Draw a closed p+ ring of tap, contacts, li1 and met1 around the box inner.

    Returns the ring's outer box.
    """
    # draw the tap ring in its implant
    width = TAP_WIDTH
    outer = inner.enlarged(width, width)
    cell.shapes(layer(cell, "tap")).insert(ring(outer, inner))
    grow = R["implant.enclose_diff"]
    cell.shapes(layer(cell, "psdm")).insert(ring(outer.enlarged(grow, grow), inner.enlarged(-grow, -grow)))

    # draw the li1 and met1 rings over the middle of the tap
    middle = inner.enlarged(width // 2, width // 2)
    half = R["licon.size"] // 2
    cell.shapes(layer(cell, "li1")).insert(ring(middle.enlarged(half, half), middle.enlarged(-half, -half)))
    reach = MET1_TRACK // 2
    cell.shapes(layer(cell, "met1")).insert(ring(middle.enlarged(reach, reach), middle.enlarged(-reach, -reach)))

    # place the contact rows, the bottom and top rows keeping 0.08 um of li1 towards the corners (li.5)
    end = half - R["li1.enclose_end"]
    for cut, size, space in (("licon1", R["licon.size"], R["licon.space"]),
                             ("mcon", R["mcon.size"], R["mcon.space"])):
        for line in (middle.bottom, middle.top):
            contacts_along(cell, middle.left - end, middle.right + end, line, True, cut, size, space)
        for line in (middle.left, middle.right):
            contacts_along(cell, middle.bottom + half + space, middle.top - half - space,
                           line, False, cut, size, space)
    return outer
