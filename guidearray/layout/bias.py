"""Cascode bias layout"""

import klayout.db as kdb

from .draw import OVERLAP, Block, centre_x, cut, cut_column, rect
from .mosfet import diffusion_end, draw_mosfet
from .rules import LayoutError, RULES as R, to_nm
from .sw_cell import MET2_TRACK
from .tap import TAP_WIDTH, draw_guard_ring, draw_tap_strip
from .vias import MET1_TRACK, via_stack

PORTS = ("IREF", "VCAS", "VDD", "VSS")

# Sizes in um as (W, L, fingers), as in cells/dac6_bias.spice. The copy is three segments in one
# diffusion, and the pfet fingers are split between the pair in the order P1 P2 P2 P1 by drain.
SIZES = {
    "copy": (0.75, 1.5, 3),
    "mirror": (1.5, 1, 8),
    "diode": (1, 4, 1),
    "decap_iref": (14.2, 4, 10),
    "decap_vcas": (22, 4, 13),
}

# Devices keep 0.3 um from the guard ring, where difftap.3 asks for 0.27 um.
RING_GAP = 300

# The two decoupling gate bars face each other 2.2 um apart, with a p tap strip between them. The
# capacitors are taller than LU.2 allows with the guard ring as their only tap, since no n diffusion may
# lie 15 um or more from a p tap.
BAR_PITCH = 2200

# The device column starts 0.8 um right of the bias net's capacitor, and the IREF strap runs
# down the middle of that gap.
COLUMN_GAP = 800

# Copy and diode diffusions are 0.4 um apart under one nsdm (nsd.2).
NFET_GAP = 400

# The pfet diffusion starts 2.3 um above the nfet row, which keeps its gate bar's npc 0.335 um
# from the diode's, where npc.2 asks for 0.27 um.
PFET_RISE = 2300

# The VDD strap leaves the n tap's met1 0.7 um in from its left end.
VDD_INSET = 700

# The VSS strap leaves the ring 1.5 um in from the block's right edge.
VSS_INSET = 1500

# Outside the ring's tap, the psdm reaches a further 0.125 um (psd.5a).
EDGE = TAP_WIDTH + R["implant.enclose_diff"]

# The shield keeps 0.15 um inside the block's edges, so that two blocks drawn to this margin keep the
# 0.3 um space of met3.
SHIELD_EDGE = 150

# the VSS strap's via2 column starts clear of the via stack at its foot
STACK_REACH = 400


def column_offset(l, index):
    """Distance from the left of a transistor's diffusion to the centre of its contact column index (from 1)."""
    inner = 2 * R["licon.space_gate"] + R["licon.size"]
    l_nm = to_nm(l, "L")
    return diffusion_end() + (index - 1) * (l_nm + inner) + l_nm + R["licon.space_gate"] + R["licon.size"] // 2


def strip_to(cell, strip, y):
    """Run a contact column's li1 strip on to the height y."""
    rect(cell, "li1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def strap(cell, metal, x, y0, y1, width):
    """Vertical wire of the given width centred on x from y0 to y1."""
    return rect(cell, metal, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def draw_bias(layout, name="dac6_bias"):
    """Draw the cascode bias with its decoupling, returning it as a Block with a pin box on each port."""
    cell = layout.create_cell(name)
    origin = EDGE + RING_GAP

    # draw the bias net's capacitor in the lower left, gate bar on top
    w, l, fingers = SIZES["decap_iref"]
    decap_iref = draw_mosfet(cell, "nfet_01v8", w, l, fingers, origin, origin, "top")

    # draw the diode and the copy of the reference current to its right, gate bars on top
    column = decap_iref.diff.right + COLUMN_GAP
    w, l, fingers = SIZES["diode"]
    diode = draw_mosfet(cell, "nfet_01v8", w, l, fingers, column, origin, "top")
    w, l, fingers = SIZES["copy"]
    copy = draw_mosfet(cell, "nfet_01v8", w, l, fingers, diode.diff.right + NFET_GAP, origin, "top")
    grow = R["implant.enclose_diff"]
    rect(cell, "nsdm", diode.diff.left - grow, origin - grow, copy.diff.right + grow, diode.diff.top + grow)

    # draw the pfet pair above them, with the first P2 drain column over the diode's drain
    vcas_x = centre_x(diode.drain[0])
    w, l, fingers = SIZES["mirror"]
    left = vcas_x - column_offset(l, 3)
    mirror = draw_mosfet(cell, "pfet_01v8", w, l, fingers, left, origin + PFET_RISE, "bottom")
    p1 = [mirror.drain[0], mirror.drain[3]]
    p2 = [mirror.drain[1], mirror.drain[2]]

    # draw the VDD tap over the pfets, in one well with them
    tap_bottom = mirror.diff.top + R["diff.space"]
    tap_top = tap_bottom + TAP_WIDTH
    vdd = draw_tap_strip(cell, mirror.diff.left, tap_bottom, mirror.diff.right, tap_top, "n")
    well = R["nwell.enclose_pdiff"]
    nwell = rect(cell, "nwell", mirror.diff.left - well, mirror.diff.bottom - well,
                 mirror.diff.right + well, tap_top + R["nwell.enclose_ntap"])

    # draw the VCAS capacitor across the top, gate bar below it, clear of the well (difftap.9)
    bar_iref = decap_iref.gate.center().y
    bar_vcas = bar_iref + BAR_PITCH
    offset = R["licon.poly_space_diff"] + R["licon.size"] // 2
    w, l, fingers = SIZES["decap_vcas"]
    decap_vcas = draw_mosfet(cell, "nfet_01v8", w, l, fingers, origin, bar_vcas + offset, "bottom")
    if decap_vcas.diff.bottom - nwell.top < R["nwell.space_ndiff"]:
        raise LayoutError("the VCAS capacitor sits too close to the pfet well (difftap.9)")

    middle = (bar_iref + bar_vcas) // 2 - TAP_WIDTH // 2

    # draw the guard ring round everything
    # The ring's psdm reaches inside the ring, so the pfet's psdm is kept psd.2 clear of it too.
    implant = R["implant.space"] + 2 * R["implant.enclose_diff"]
    right = max(nwell.right + RING_GAP, mirror.diff.right + implant,
                copy.diff.right + RING_GAP, decap_vcas.diff.right + RING_GAP)
    inner = kdb.Box(EDGE, EDGE, right, decap_vcas.diff.top + RING_GAP)
    outer = draw_guard_ring(cell, inner)

    # draw the p tap strip between the two gate bars, across to the guard ring on each side
    draw_tap_strip(cell, inner.left, middle, inner.right, middle + TAP_WIDTH, "p")
    width, height = outer.right + R["implant.enclose_diff"], outer.top + R["implant.enclose_diff"]
    ring_bottom = inner.bottom - TAP_WIDTH // 2
    ring_top = inner.top + TAP_WIDTH // 2

    # tie the nfet sources and the capacitors' diffusions to the ring
    for strip in diode.source + copy.source + decap_iref.source + decap_iref.drain:
        strip_to(cell, strip, ring_bottom)
    for strip in decap_vcas.source + decap_vcas.drain:
        strip_to(cell, strip, ring_top)

    # tie the pfet sources to the VDD tap
    # Each source strip runs to the far edge of the tap's li1, which leaves no narrow corner (li.1).
    for strip in mirror.source:
        strip_to(cell, strip, (tap_bottom + tap_top) // 2 + R["licon.size"] // 2)

    # tie the diode's gate to its drain
    drain = diode.drain[0]
    rect(cell, "li1", diode.gate.left, diode.gate.bottom, drain.right, diode.gate.top)
    rect(cell, "li1", drain.left, drain.top - OVERLAP, drain.right, diode.gate.top)

    # join the pfet gates, the P1 drains and the copy drains on the PB track
    pb_y = mirror.gate.center().y
    columns = [centre_x(strip) for strip in p1 + copy.drain]
    half = MET1_TRACK // 2
    rect(cell, "met1", min(columns) - half, pb_y - half, max(columns) + half, pb_y + half)
    for strip in p1:
        x = centre_x(strip)
        cut(cell, "mcon", x, pb_y)
        cut(cell, "mcon", x, strip.center().y)
        strap(cell, "met1", x, pb_y, strip.center().y + half, MET1_TRACK)
    for strip in copy.drain:
        x = centre_x(strip)
        cut(cell, "mcon", x, strip.center().y)
        strap(cell, "met1", x, strip.center().y - half, pb_y, MET1_TRACK)

    # lead VCAS up on met2 from the diode through the P2 drains and the VCAS gate bar to the top edge
    p2_y = p2[0].center().y
    for strip in p2:
        via_stack(cell, centre_x(strip), p2_y, "li1", "met2")
    via_stack(cell, vcas_x, drain.center().y, "li1", "met2")
    via_stack(cell, vcas_x, bar_vcas, "li1", "met2", li_along="x")
    rect(cell, "met2", vcas_x, p2_y - MET2_TRACK // 2, centre_x(p2[1]), p2_y + MET2_TRACK // 2)
    vcas = strap(cell, "met2", vcas_x, drain.center().y, height, MET2_TRACK)

    # lead IREF up on met2 from the copy's gate and the bias net's gate bar to the top edge
    iref_x = decap_iref.diff.right + COLUMN_GAP // 2
    gate_y = copy.gate.center().y
    gate_x = centre_x(copy.gate_licons[0])
    cut(cell, "mcon", gate_x, gate_y)
    rect(cell, "met1", iref_x, gate_y - half, gate_x + half, gate_y + half)
    last_x = centre_x(decap_iref.gate_licons[-1])
    cut(cell, "mcon", last_x, bar_iref)
    rect(cell, "met1", last_x - half, bar_iref - half, iref_x, bar_iref + half)
    for y in (gate_y, bar_iref):
        via_stack(cell, iref_x, y, "met1", "met2")
    iref = strap(cell, "met2", iref_x, gate_y, height, MET2_TRACK)

    # lead VDD up on met2 from the n tap, and VSS from the ring, to the top edge
    vdd_x = vdd.left + VDD_INSET
    via_stack(cell, vdd_x, vdd.center().y, "met1", "met2")
    vdd_strap = strap(cell, "met2", vdd_x, vdd.center().y, height, MET2_TRACK)
    vss_x = width - VSS_INSET
    via_stack(cell, vss_x, ring_top, "met1", "met2")
    vss = strap(cell, "met2", vss_x, ring_top, height, MET2_TRACK)

    # Cover the block with a met3 plate on VSS. The drives of the core cross the bias on met4, and the
    # plate takes their coupling, which would otherwise kick IREF and VCAS at every code change.
    shield = rect(cell, "met3", SHIELD_EDGE, SHIELD_EDGE, width - SHIELD_EDGE, height - SHIELD_EDGE)
    cut_column(cell, "via2", vss_x, ring_top + STACK_REACH, shield.top - R["met3.enclose_via2"])

    # take the top end of every strap as its pin
    pins = {}
    for port, metal, box in (("IREF", "met2", iref), ("VCAS", "met2", vcas),
                             ("VDD", "met2", vdd_strap), ("VSS", "met2", vss)):
        pins[port] = (metal, kdb.Box(box.left, height - box.width(), box.right, height))
    return Block(cell, width, height, pins)
