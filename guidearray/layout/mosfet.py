"""Transistors"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .draw import cut_positions, rect
from .rules import LayoutError, RULES as R, on_grid, to_nm

KINDS = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm"}


@dataclass
class Mosfet:
    """Where a drawn transistor can be wired, in the cell's nm."""
    kind: str
    w: int
    l: int
    fingers: int
    diff: kdb.Box
    gate: kdb.Box
    source: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    gate_licons: list = field(default_factory=list)

    @property
    def bbox(self):
        box = kdb.Box(self.diff)
        box += self.gate
        return box


def check_size(kind, w, l, fingers):
    """Return W and L in nm, or raise on a size the kit cannot draw."""
    if kind not in KINDS:
        raise LayoutError(f"unknown device '{kind}': drawn devices are {', '.join(KINDS)}")
    w_nm = to_nm(w, f"{kind} W")
    l_nm = to_nm(l, f"{kind} L")
    if w_nm < R["gate.width_min"]:
        raise LayoutError(f"{kind} W = {w} um is below the kit's minimum of "
                          f"{R['gate.width_min'] / 1000} um (difftap.2)")
    if l_nm < R["poly.width"]:
        raise LayoutError(f"{kind} L = {l} um is below the kit's minimum of "
                          f"{R['poly.width'] / 1000} um (poly.1a)")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"{kind} fingers must be a whole number of at least 1, got {fingers!r}")
    return w_nm, l_nm


def diffusion_end():
    """Length of diffusion from a gate to the outer edge of its contact column."""
    contact = R["licon.space_gate"] + R["licon.size"] + R["licon.diff_enclose_end"]
    return max(R["poly.diff_extension"], contact)


def gate_contact_offset(kind):
    """Distance from the diffusion to the centre of the gate contact row (licon.14, or licon.9 for a pfet)."""
    space = R["licon.poly_space_pdiff" if kind == "pfet_01v8" else "licon.poly_space_diff"]
    return space + R["licon.size"] // 2


def gate_pad_width(l_nm):
    """Width of the poly under a gate contact, the larger of the gate and the contact's need."""
    return max(l_nm, R["licon.size"] + 2 * R["licon.poly_enclose"])


def draw_mosfet(cell, kind, w, l, fingers=1, x=0, y=0, contact="top"):
    """Draw a transistor with its lower-left diffusion corner at (x, y) nm.

    Source and drain columns alternate from the left, starting with a source.
    The gates are joined by one poly bar above (contact="top") or below the diffusion.
    """
    w_nm, l_nm = check_size(kind, w, l, fingers)
    if contact not in ("top", "bottom"):
        raise LayoutError(f"gate contact side must be top or bottom, got {contact!r}")

    # draw the diffusion in its implant, and a pfet's well
    end = diffusion_end()
    inner = 2 * R["licon.space_gate"] + R["licon.size"]
    length = 2 * end + fingers * l_nm + (fingers - 1) * inner
    diff = rect(cell, "diff", x, y, x + length, y + w_nm)
    grow = R["implant.enclose_diff"]
    rect(cell, KINDS[kind], x - grow, y - grow, x + length + grow, y + w_nm + grow)
    if kind == "pfet_01v8":
        grow = R["nwell.enclose_pdiff"]
        rect(cell, "nwell", x - grow, y - grow, x + length + grow, y + w_nm + grow)

    # place the source and drain contact columns
    size = R["licon.size"]
    rows = cut_positions(y + R["licon.diff_enclose_end"], y + w_nm - R["licon.diff_enclose_end"],
                         size, R["licon.space"])
    columns = [x + end - R["licon.space_gate"] - size]
    for finger in range(fingers):
        gate_right = x + end + finger * (l_nm + inner) + l_nm
        columns.append(gate_right + R["licon.space_gate"])
    device = Mosfet(kind, w_nm, l_nm, fingers, diff, kdb.Box())
    for index, left in enumerate(columns):
        for bottom in rows:
            rect(cell, "licon1", left, bottom, left + size, bottom + size)
        strip = rect(cell, "li1", left, rows[0] - R["li1.enclose_end"],
                     left + size, rows[-1] + size + R["li1.enclose_end"])
        (device.source if index % 2 == 0 else device.drain).append(strip)

    # draw the gates and their contact bar
    pad = gate_pad_width(l_nm)
    reach = size // 2 + R["licon.poly_enclose_end"]
    offset = gate_contact_offset(kind)
    if contact == "top":
        centre = y + w_nm + offset
        poly_y = (y - R["poly.endcap"], centre + reach)
    else:
        centre = y - offset
        poly_y = (centre - reach, y + w_nm + R["poly.endcap"])
    centres = []
    for finger in range(fingers):
        left = x + end + finger * (l_nm + inner)
        rect(cell, "poly", left, poly_y[0], left + l_nm, poly_y[1])
        centres.append(left + on_grid(l_nm // 2))
    bar_left = min(centres[0] - pad // 2, x + end)
    bar_right = max(centres[-1] + pad // 2, x + end + (fingers - 1) * (l_nm + inner) + l_nm)
    rect(cell, "poly", bar_left, centre - reach, bar_right, centre + reach)
    for middle in centres:
        device.gate_licons.append(rect(cell, "licon1", middle - size // 2, centre - size // 2,
                                       middle + size // 2, centre + size // 2))
    npc = R["npc.enclose_licon"]
    rect(cell, "npc", centres[0] - size // 2 - npc, centre - size // 2 - npc,
         centres[-1] + size // 2 + npc, centre + size // 2 + npc)
    enclose = R["li1.enclose_end"]
    device.gate = rect(cell, "li1", centres[0] - size // 2 - enclose, centre - size // 2,
                       centres[-1] + size // 2 + enclose, centre + size // 2)
    return device
