"""Via stacks"""

from .draw import rect
from .rules import GRID, LayoutError, RULES as R, up_to_grid

METALS = ["li1", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
CUT_SIZE = {"licon1": R["licon.size"], "mcon": R["mcon.size"], "via": R["via.size"],
            "via2": R["via2.size"], "via3": R["via3.size"]}

# Enclosure of each cut by the metal below and above it, as (all sides, one pair of sides)
ENCLOSURE = {
    ("met1", "mcon"): (R["met1.enclose_mcon"], R["met1.enclose_mcon_end"]),
    ("met1", "via"): (R["met1.enclose_via"], R["met1.enclose_via_end"]),
    ("met2", "via"): (R["met2.enclose_via"], R["met2.enclose_via_end"]),
    ("met2", "via2"): (R["met2.enclose_via2"], R["met2.enclose_via2_end"]),
    ("met3", "via2"): (R["met3.enclose_via2"], R["met3.enclose_via2"]),
    ("met3", "via3"): (R["met3.enclose_via3"], R["met3.enclose_via3_end"]),
    ("met4", "via3"): (R["met4.enclose_via3"], R["met4.enclose_via3"]),
}
MIN_AREA = {"met1": R["met1.area"], "met2": R["met2.area"], "met3": R["met3.area"],
            "met4": R["met4.area"]}

# li.5 and li.6: an li1 pad of the least width encloses its contact at both ends and has the least area
LI1_PAD_WIDTH = R["li1.width"]
LI1_PAD_LENGTH = up_to_grid(max(R["licon.size"] + 2 * R["li1.enclose_end"],
                                -(-R["li1.area"] // LI1_PAD_WIDTH)), 2 * GRID)

# m1.5: a met1 track over a row of mcons encloses them by the end rule on both sides
MET1_TRACK = R["mcon.size"] + 2 * R["met1.enclose_mcon_end"]


def metal_pad_side(metal, cuts):
    """Side of a square metal pad holding the given cuts, with its area rule met."""
    side = max(CUT_SIZE[cut] + 2 * max(ENCLOSURE[(metal, cut)]) for cut in cuts)
    while side * side < MIN_AREA[metal]:
        side += 2 * GRID
    return side


def via_stack(cell, x, y, bottom, top, li_along="y"):
    """Draw a stack of cuts centred at (x, y) from bottom up to top, returning each layer's pad.

    The li1 pad is longer along li_along ("x" or "y"), so that it can sit on a strip.
    """
    if li_along not in ("x", "y"):
        raise LayoutError(f"li1 pad direction must be x or y, got {li_along!r}")
    levels = ["poly"] + METALS
    if bottom not in levels or top not in METALS or levels.index(top) <= levels.index(bottom):
        raise LayoutError(f"no via stack from {bottom!r} to {top!r}")
    pads = {}
    half = R["licon.size"] // 2
    if bottom == "poly":
        # keep the end enclosure on every side, so that the pad can turn (licon.8a)
        reach = half + R["licon.poly_enclose_end"]
        pads["poly"] = rect(cell, "poly", x - reach, y - reach, x + reach, y + reach)
        rect(cell, "licon1", x - half, y - half, x + half, y + half)
        reach = half + R["npc.enclose_licon"]
        rect(cell, "npc", x - reach, y - reach, x + reach, y + reach)
    start = METALS.index("li1" if bottom == "poly" else bottom)
    stop = METALS.index(top)
    for index in range(start, stop + 1):
        metal = METALS[index]
        if metal == "li1":
            along, across = LI1_PAD_LENGTH // 2, LI1_PAD_WIDTH // 2
            if li_along == "x":
                along, across = across, along
            pads[metal] = rect(cell, "li1", x - across, y - along, x + across, y + along)
        else:
            cuts = [CUT_ABOVE[METALS[index - 1]]]
            if index < stop:
                cuts.append(CUT_ABOVE[metal])
            reach = metal_pad_side(metal, cuts) // 2
            pads[metal] = rect(cell, metal, x - reach, y - reach, x + reach, y + reach)
        if index < stop:
            cut = CUT_ABOVE[metal]
            reach = CUT_SIZE[cut] // 2
            rect(cell, cut, x - reach, y - reach, x + reach, y + reach)
    return pads
